import numpy as np

# closed-loop bandwidth 2.05 MHz, phase margin 61 degrees
FREF = 50e6
N = 16
ICP = 50e-6
KVCO = 140e6
R = 20e3
C1 = 16e-12
C2 = 1e-12
VMID = 0.85


def _expm(matrix):
    norm = np.abs(matrix).sum(axis=1).max()
    scale = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    small = matrix / 2.0**scale
    result = term = np.eye(len(matrix))
    for k in range(1, 18):
        term = term @ small / k
        result = result + term
    for _ in range(scale):
        result = result @ result
    return result


class Loop:
    """Charge-pump loop with R in series with C1, and C2 across them, solved exactly between pump events.

    The state is the vctrl deviation (V), the C1 deviation (V) and the ring's phase lead
    (ring cycles). A static offset is made by a pump leakage that the loop must cancel.
    The feedback edge is placed from the phase at its nominal time, so the part of a pump
    pulse that comes before the edge is not seen by it.
    """

    def __init__(self, icp=ICP, kvco=KVCO, r=R, c1=C1, c2=C2, n=N, fref=FREF, offset=0.0):
        self.icp, self.n, self.period = icp, n, 1 / fref
        self.leak = icp * offset * fref
        self.a = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [kvco, 0.0, 0.0]])
        self.b = np.array([1 / c2, 0.0, 0.0])
        self.state = np.zeros(3)

    def advance(self, state, duration, current):
        if duration <= 0:
            return state
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = self.a * duration
        augmented[:3, 3] = self.b * current * duration
        step = _expm(augmented)
        return step[:3, :3] @ state + step[:3, 3]

    def cycle(self, ref_time, nominal):
        """One reference cycle centred on nominal; returns the feedback edge time."""
        start = nominal - self.period / 2
        lead = self.advance(self.state, self.period / 2, -self.leak)[2]
        fb_time = nominal - lead * self.period / self.n

        first = min(ref_time, fb_time)
        width = abs(fb_time - ref_time)
        pump = self.icp if fb_time > ref_time else -self.icp
        state = self.advance(self.state, first - start, -self.leak)
        state = self.advance(state, width, pump - self.leak)
        self.state = self.advance(state, start + self.period - first - width, -self.leak)
        return fb_time


def step_response(step, offset=0.0, before=20, after=90, settle=150, **loop):
    """Reference and feedback edge times and vctrl around a phase step.

    step is the phase error that the step makes (s). A positive step moves the reference
    earlier, so the feedback is late. The step reaches the reference edge at index before.
    """
    model = Loop(offset=offset, **loop)
    refs, fbs, vctrl = [], [], []
    for k in range(settle + before + after):
        nominal = (k + 1) * model.period
        ref_time = nominal - (step if k >= settle + before else 0.0)
        fb_time = model.cycle(ref_time, nominal)
        if k >= settle:
            refs.append(ref_time)
            fbs.append(fb_time)
            vctrl.append(VMID + model.state[0])
    return np.array(refs), np.array(fbs), np.array(vctrl)


def _clock(edges, high, vdd, rise):
    times = np.column_stack((edges - rise / 2, edges + rise / 2, edges + high - rise / 2, edges + high + rise / 2))
    levels = np.tile([0.0, vdd, vdd, 0.0], len(edges))
    return times.ravel(), levels


def waveforms(refs, fbs, vctrl, n=N, vdd=1.8, rise=60e-12, current=5e-3, early_current=8e-3):
    """Piecewise-linear wrdata columns for a step response.

    The ring runs n edges evenly between feedback edges, as a triangle whose rising
    crossings of vdd/2 fall on those edges. The supply draws early_current until 30
    cycles before the end, then current with a 20% ripple that averages out over a
    ring cycle. i(vsupply) carries the ngspice sign, negative when the supply delivers.
    """
    period = np.median(np.diff(refs))
    ring = (fbs[:-1, None] + np.arange(n) / n * np.diff(fbs)[:, None]).ravel()
    quarter = period / n / 4
    ring_times = np.column_stack((ring - quarter, ring + quarter)).ravel()
    ring_levels = np.tile([0.0, vdd], len(ring))

    ref_times, ref_levels = _clock(refs, period / 2, vdd, rise)
    fb_times, fb_levels = _clock(fbs, period / 2, vdd, rise)
    time = np.unique(np.concatenate((ref_times, fb_times, ring_times, refs)))
    time = time[(time >= refs[0] - period / 2) & (time <= refs[-1] + period / 2)]

    clk_i = np.interp(time, ring_times, ring_levels)
    supply = current * (1 + 0.2 * (clk_i / vdd - 0.5))
    supply = np.where(time < refs[-31], early_current, supply)
    return {
        "time": time,
        "v(ref_clk)": np.interp(time, ref_times, ref_levels),
        "v(fb_clk)": np.interp(time, fb_times, fb_levels),
        "v(clk_i)": clk_i,
        "v(vctrl)": np.interp(time, refs, vctrl),
        "i(vsupply)": -supply,
    }


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<20}" for name in names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write("".join(f" {value: .14e} " for value in row) + "\n")
