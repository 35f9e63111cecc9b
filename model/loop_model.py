"""Sampled model of the qpll loop, solved event by event.

Between events (reference edge, feedback edge, end of the PFD reset) the pump
current is constant, so the filter has an exact solution. The ring's phase is the
integral of f(band, vctrl) along that solution, taken by two-point Gauss-Legendre
quadrature on short pieces.

Filter: C2 on vctrl, R in series with C1 from vctrl to ground. With C = C1 + C2,
the charge-weighted mean m = (C1 v1 + C2 v) / C rises as i / C, and the
difference d = v - v1 relaxes to i R C1 / C with tau = R C1 C2 / C, so
v = m + d C1 / C.
"""

from dataclasses import dataclass

import numpy as np

PIECE = 0.5e-9
PUMP_PIECE = 1e-9
DAC_BASE = 5


class Ring:
    """Ring frequency of each band against vctrl, linear between measured points."""

    def __init__(self, vctrl, freq):
        self.vctrl = np.asarray(vctrl, dtype=float)
        if self.vctrl.ndim != 1 or len(self.vctrl) < 2 or np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("vctrl must hold two or more increasing voltages")
        items = freq.items() if isinstance(freq, dict) else enumerate(freq)
        self.freq = {}
        for band, values in items:
            values = np.asarray(values, dtype=float)
            if values.shape != self.vctrl.shape or not np.all(values > 0):
                raise ValueError(f"band {band} needs one positive frequency per vctrl point")
            self.freq[int(band)] = values

    def frequency(self, band, v):
        if band not in self.freq:
            raise KeyError(f"band {band} was not measured")
        return np.interp(v, self.vctrl, self.freq[band])


@dataclass
class Params:
    fref: float
    vdd: float
    vmid: float
    vlo: float
    vhi: float
    ring: Ring
    icp_unit: float
    up_ratio: float
    down_ratio: float
    pump_low: float
    pump_high: float
    offset: float
    reset: float
    r: float
    c1: float
    c2: float
    divider_delay: float

    def icp(self, code):
        return self.icp_unit * (DAC_BASE + code)


class Loop:
    """Charge-pump loop with a tri-state PFD, driven one reference period at a time.

    Each advance() runs from the current reference edge to the next one, which is
    placed with the step and jitter in force when advance() is called. closed is cp_en:
    the divider gives feedback edges only while it is high, and rephase() restarts its
    count on the next reference edge (where cp_en rises), so that its first edge follows
    that reference edge by N ring periods plus divider_delay (which may be negative) and
    the next ones by N ring periods each. The PFD is held cleared while cp_en is low or a
    preset holds the filter. offset is the static phase error (s) that the pump's leakage
    gives, beyond what the up/down mismatch over the reset pulse gives.
    """

    def __init__(self, params, n, band, icp_code):
        self.p = params
        self.n = n
        self.band = band
        self.icp_code = icp_code
        self.closed = False
        self.preset = params.vmid
        self.step = 0.0
        self.jitter = 0.0
        self.seed = 1

        self.vctrl = params.vmid
        self.vc1 = params.vmid
        self.phase = 0.0
        self.time = 0.0
        self.cycle = 0
        self.errors = []
        self.error_times = []
        self.fb_edges = []
        self.ring_cycles = 0.0

        self._up = False
        self._down = False
        self._reset_at = None
        self._rephase = False
        self._generator = None
        self._next_ref = None

    # reference edges

    def _reference_edge(self, index):
        if self._generator is None:
            self._generator = np.random.default_rng(self.seed)
        wobble = self.jitter * self._generator.standard_normal() if self.jitter > 0 else 0.0
        return index / self.p.fref + self.step + wobble

    def rephase(self):
        self._rephase = True

    # filter and ring between events

    def _current(self):
        if not self.closed or self.preset is not None:
            return 0.0
        p = self.p
        icp = p.icp(self.icp_code)
        v = self.vctrl
        up_room = 1.0 if v <= p.pump_high else max(0.0, (p.vdd - v) / (p.vdd - p.pump_high))
        down_room = 1.0 if v >= p.pump_low else max(0.0, v / p.pump_low)
        current = -self.p.offset * icp * p.fref
        if self._up:
            current += icp * p.up_ratio * up_room
        if self._down:
            current -= icp * p.down_ratio * down_room
        return current

    def _voltages(self, elapsed, current):
        """vctrl and the C1 node after elapsed seconds of a constant pump current."""
        if self.preset is not None:
            level = np.full_like(np.asarray(elapsed, dtype=float), self.preset)
            return level, level
        p = self.p
        total = p.c1 + p.c2
        tau = p.r * p.c1 * p.c2 / total
        mean = (p.c1 * self.vc1 + p.c2 * self.vctrl) / total + current * elapsed / total
        settled = current * p.r * p.c1 / total
        difference = settled + (self.vctrl - self.vc1 - settled) * np.exp(-elapsed / tau)
        v = mean + difference * p.c1 / total
        return v, v - difference

    def _integrate(self, duration, need):
        """Run up to duration; stop early once the ring has run need more cycles.

        Returns the time taken and whether need was reached.
        """
        current = self._current()
        if self._up or self._down:
            duration = min(duration, PUMP_PIECE)
        pieces = max(1, int(np.ceil(duration / PIECE)))
        width = duration / pieces
        starts = np.arange(pieces) * width
        nodes = np.concatenate([starts + width * (0.5 - 0.5 / np.sqrt(3)),
                                starts + width * (0.5 + 0.5 / np.sqrt(3))])
        v, _ = self._voltages(nodes, current)
        f = self.p.ring.frequency(self.band, v)
        run = np.cumsum(0.5 * width * (f[:pieces] + f[pieces:]))

        reached = need is not None and run[-1] >= need
        if reached:
            j = int(np.searchsorted(run, need))
            before = run[j - 1] if j > 0 else 0.0
            elapsed = (j + (need - before) / (run[j] - before)) * width
            cycles = need
        else:
            elapsed = duration
            cycles = run[-1]

        v, v1 = self._voltages(elapsed, current)
        self.vctrl, self.vc1 = float(v), float(v1)
        self.phase += cycles
        self.ring_cycles += cycles
        return elapsed, reached

    # pfd

    def _edge(self, t, which):
        if not self.closed or self.preset is not None or self._reset_at is not None:
            return
        if which == "ref":
            self._up = True
        else:
            self._down = True
        if self._up and self._down:
            self._reset_at = t + self.p.reset

    def _clear(self):
        self._up = self._down = False
        self._reset_at = None

    # one reference period

    def advance(self):
        if self._next_ref is None:
            self._next_ref = self._reference_edge(self.cycle)
        start = self._next_ref
        self.cycle += 1
        stop = self._reference_edge(self.cycle)
        self._next_ref = stop
        self.time = start

        # cp_en rises just after the edge that re-phases the divider, so the pfd misses it
        if not self.closed or self.preset is not None:
            self._clear()
        if self._rephase:
            self.phase = -self.p.divider_delay * self.frequency()
            self._rephase = False
        else:
            self._edge(start, "ref")

        edges = []
        t = start
        while t < stop:
            target = stop if self._reset_at is None else min(stop, self._reset_at)
            elapsed, counted = self._integrate(target - t, self.n - self.phase)
            t = target if elapsed == target - t and not counted else t + elapsed
            if counted:
                self.phase -= self.n
                if self.closed:
                    edges.append(t)
                    self.fb_edges.append(t)
                    self._edge(t, "fb")
            if self._reset_at is not None and t >= self._reset_at:
                self._clear()

        if self.closed and self.preset is None:
            self._compare(start)
        return edges

    def _compare(self, ref_time):
        """Phase error of this reference edge against its nearest feedback edge."""
        if not self.fb_edges:
            return
        nearest = min(self.fb_edges[-3:], key=lambda edge: abs(edge - ref_time))
        if abs(nearest - ref_time) <= 0.5 / self.p.fref:
            self.errors.append(nearest - ref_time)
            self.error_times.append(ref_time)

    def frequency(self):
        return float(self.p.ring.frequency(self.band, self.vctrl))


def step_response(params, n, band, icp_code, vctrl, vc1, step, cycles, settle=0):
    """Phase errors after a reference step, from a closed loop preset at (vctrl, vc1).

    The loop closes on a re-phased divider, runs settle cycles, then the reference
    moves by step (s) and the errors of the next cycles are returned.
    """
    loop = Loop(params, n, band, icp_code)
    loop.preset = None
    loop.vctrl, loop.vc1 = vctrl, vc1
    loop.rephase()
    loop.closed = True
    for _ in range(settle + 1):
        loop.advance()
    loop.step = step
    loop.advance()
    before = len(loop.errors)
    for _ in range(cycles):
        loop.advance()
    return np.array(loop.errors[before:])
