import argparse
import sys

import numpy as np

LOCK_WINDOW = 10
LOCK_PHASE = 250e-12
LOCK_DRIFT = 2e-12
LOCK_FREQUENCY = 1e-3
RUN_CYCLES = 80


class MeasureError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of vector names")
    if names[0] != scale:
        raise MeasureError(f"{path} has {names[0]} as its scale, not {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a vector twice")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} values for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}:{number} does not advance in {scale} (set a larger numdgt before wrdata)")
    return {name: table[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be 1-D of one length, two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated between samples."""
    t, v = _series(t, v)
    if edge == "rise":
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def increasing_edges(edges, name, error=None):
    """Edge times as an array, or error (MeasureError by default) unless finite and increasing."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise (error or MeasureError)(f"{name} edges must be finite and increasing")
    return edges


def pair_edges(ref_edges, fb_edges, period):
    """Reference edges that have a feedback partner, and their errors t_fb - t_ref."""
    ref_edges = increasing_edges(ref_edges, "reference")
    fb_edges = increasing_edges(fb_edges, "feedback")
    if not period > 0:
        raise MeasureError("reference period must be positive")
    if len(fb_edges) == 0:
        raise MeasureError("no feedback edge")

    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    before = np.clip(after - 1, 0, len(fb_edges) - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(errors) <= period / 2
    unpaired = ~paired & (ref_edges >= fb_edges[0])
    if np.any(unpaired):
        lone = ref_edges[np.argmax(unpaired)]
        raise MeasureError(f"no feedback edge within half a period of the reference edge at {lone:.6e} s")
    return ref_edges[paired], errors[paired]


def pfd_errors(ref_edges, fb_edges, period):
    """Phase error t_fb - t_ref of every reference edge (positive: feedback late)."""
    return pair_edges(ref_edges, fb_edges, period)[1]


def mean_frequency(edges, t0, t1):
    """Mean frequency of the edges that fall within [t0, t1]."""
    edges = increasing_edges(edges, "clock")
    if not t1 > t0:
        raise MeasureError("frequency window must have t1 after t0")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if len(inside) < 2:
        raise MeasureError("fewer than two clock edges in the frequency window")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def average_power(t, current, vdd, t0, t1):
    """Mean of vdd times current (into the circuit) over [t0, t1], in watts."""
    t, current = _series(t, current)
    if not t1 > t0:
        raise MeasureError("power window must have t1 after t0")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"power window {t0:.6e} to {t1:.6e} s lies outside the data")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    power = vdd * np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(times))
    return float(energy / (t1 - t0))


def lock_verdict(errors, ring_hz, target_hz):
    """Lock over the last ten reference cycles: phase, drift against the ten before, and frequency."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 * LOCK_WINDOW:
        raise MeasureError(f"lock needs {2 * LOCK_WINDOW} phase errors at least")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error that is not finite")
    if not target_hz > 0:
        raise MeasureError("target frequency must be positive")

    last = errors[-LOCK_WINDOW:]
    previous = errors[-2 * LOCK_WINDOW:-LOCK_WINDOW]
    worst = last[np.argmax(np.abs(last))]
    drift = last.mean() - previous.mean()
    frequency_error = ring_hz / target_hz - 1
    detail = {
        "worst_error_ps": float(worst * 1e12),
        "drift_ps": float(drift * 1e12),
        "frequency_error_pct": float(frequency_error * 100),
        "phase_ok": bool(abs(worst) <= LOCK_PHASE),
        "settled": bool(abs(drift) < LOCK_DRIFT),
        "frequency_ok": bool(abs(frequency_error) <= LOCK_FREQUENCY),
    }
    return detail["phase_ok"] and detail["settled"] and detail["frequency_ok"], detail


def static_phase_error(errors, first_after_step, start=60, count=10):
    """Mean phase error of cycles start to start + count - 1, counted from index first_after_step."""
    errors = np.asarray(errors, dtype=float)
    if first_after_step < 0 or start < 0 or count < 1:
        raise MeasureError("static phase error needs a step index, start of 0 or more and a count")
    begin = first_after_step + start
    if begin + count > len(errors):
        raise MeasureError(f"static phase error needs cycles {start} to {start + count - 1} after the step, "
                           f"the run has {len(errors) - first_after_step}")
    return float(errors[begin:begin + count].mean())


def first_lock(errors, first_after_step, ring_hz, target_hz, least=RUN_CYCLES):
    """First cycle after the step at which the lock rule holds, with its verdict details.

    ring_hz[k] is the ring's mean frequency over the ten cycles that end at error k. The
    rule is judged only once least cycles have run after the step. Returns (None, details
    of the last cycle) when it never holds.
    """
    errors = np.asarray(errors, dtype=float)
    ring_hz = np.asarray(ring_hz, dtype=float)
    if ring_hz.shape != errors.shape:
        raise MeasureError("one ring frequency is needed for every phase error")
    if first_after_step < 0 or least < 1:
        raise MeasureError("first lock needs a step index and a least cycle count")
    start = first_after_step + least - 1
    if start >= len(errors):
        raise MeasureError(f"lock is judged {least} cycles after the step, the run has "
                           f"{len(errors) - first_after_step}")
    detail = None
    for last in range(start, len(errors)):
        locked, detail = lock_verdict(errors[:last + 1], ring_hz[last], target_hz)
        if locked:
            return last - first_after_step + 1, detail
    return None, detail


def counts_between(ring_edges, fb_edges):
    """Ring edges after each feedback edge up to and including the next one."""
    ring_edges = increasing_edges(ring_edges, "ring")
    fb_edges = increasing_edges(fb_edges, "feedback")
    if len(fb_edges) < 2:
        raise MeasureError("counting needs two feedback edges")
    if ring_edges[0] > fb_edges[0] or ring_edges[-1] < fb_edges[-1]:
        raise MeasureError("ring edges do not span the feedback edges")
    return np.diff(np.searchsorted(ring_edges, fb_edges, side="right"))


def pump_steps(t, vctrl, ref_edges, errors, reset, settle=0.5e-9, span=2.5e-9):
    """Change of vctrl across each PFD event, against a line fitted just before it.

    Before the earlier edge of each pair the filter's own relaxation is fitted over span
    and extrapolated, so the returned step is the pump's charge alone seen on vctrl,
    averaged over span after the pulses end (reset later than the later edge).
    """
    t, vctrl = _series(t, vctrl)
    ref_edges = increasing_edges(ref_edges, "reference")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != ref_edges.shape:
        raise MeasureError("one phase error is needed for every reference edge")
    steps = []
    for edge, error in zip(ref_edges, errors):
        first = edge + min(error, 0.0)
        last = edge + max(error, 0.0) + reset + settle
        before = (t >= first - settle - span) & (t <= first - settle)
        after = (t >= last) & (t <= last + span)
        if before.sum() < 3 or after.sum() < 3:
            raise MeasureError(f"too few samples around the reference edge at {edge:.6e} s")
        slope, offset = np.polyfit(t[before], vctrl[before], 1)
        expected = slope * t[after] + offset
        steps.append(float(np.mean(vctrl[after] - expected)))
    return np.array(steps)


def pfd_trace(data, fref, vdd, ref="v(ref_clk)", fb="v(fb_clk)"):
    """Reference edge times and phase errors of a wrdata table.

    Reference edges whose half-period window runs past the data are dropped, because
    a late feedback edge of the last cycle may not have been simulated.
    """
    for name in ("time", ref, fb):
        if name not in data:
            raise MeasureError(f"no vector {name} in the waveforms")
    time = data["time"]
    period = 1 / fref
    ref_edges = crossings(time, data[ref], vdd / 2)
    ref_edges = ref_edges[ref_edges + period / 2 <= time[-1]]
    return pair_edges(ref_edges, crossings(time, data[fb], vdd / 2), period)


def analyse_loop(data, step_time, n, fref, vdd, ring="v(clk_i)", supply="i(vsupply)",
                 current_sign=-1.0, **names):
    """Loop figures of a phase-step run.

    current_sign turns the supply column into current flowing into the circuit. It is
    -1 for the current of an ngspice voltage source, which flows into its plus terminal.
    """
    if not (n > 0 and fref > 0 and vdd > 0):
        raise MeasureError("n, fref and vdd must be positive")
    for name in ("time", ring, supply):
        if name not in data:
            raise MeasureError(f"no vector {name} in the waveforms")
    time = data["time"]
    period = 1 / fref
    if time[-1] - step_time < RUN_CYCLES * period * (1 - 1e-9):
        raise MeasureError(f"run ends {(time[-1] - step_time) / period:.1f} reference cycles after the step, "
                           f"{RUN_CYCLES} are needed")

    cycle_times, errors = pfd_trace(data, fref, vdd, **names)
    after_step = np.flatnonzero(cycle_times > step_time)
    if len(after_step) == 0:
        raise MeasureError("no reference edge after the step")
    phase_error = static_phase_error(errors, int(after_step[0]))

    if len(errors) < 2 * LOCK_WINDOW:
        raise MeasureError(f"lock needs {2 * LOCK_WINDOW} phase errors at least")
    t0, t1 = cycle_times[-LOCK_WINDOW - 1], cycle_times[-1]
    ring_hz = mean_frequency(crossings(time, data[ring], vdd / 2), t0, t1)
    locked, detail = lock_verdict(errors, ring_hz, n * fref)
    power = average_power(time, current_sign * data[supply], vdd, t0, t1)
    if power <= 0:
        raise MeasureError(f"supply power is {power * 1e3:.3f} mW, check the sign of {supply}")

    return {
        "locked": int(locked),
        "phase_error_ps": phase_error * 1e12,
        "power_mw": power * 1e3,
        "ring_mhz": ring_hz / 1e6,
        "errors_ps": (errors * 1e12).tolist(),
        "cycle_times_us": (cycle_times * 1e6).tolist(),
        "step_index": int(after_step[0]),
        **detail,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop figures of an ngspice phase-step run.")
    parser.add_argument("wavefile")
    parser.add_argument("--step-time", type=float, required=True, help="time of the phase step (s)")
    parser.add_argument("--n", type=int, required=True, help="feedback divide ratio")
    parser.add_argument("--fref", type=float, required=True, help="reference frequency (Hz)")
    parser.add_argument("--vdd", type=float, required=True, help="supply (V)")
    args = parser.parse_args(argv)

    try:
        figures = analyse_loop(read_wrdata(args.wavefile), args.step_time, args.n, args.fref, args.vdd)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"locked = {figures['locked']}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"ring_mhz = {figures['ring_mhz']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
