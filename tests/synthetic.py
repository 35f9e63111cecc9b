import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_model  # noqa: E402

# closed-loop bandwidth 2.05 MHz, phase margin 61 degrees
FREF = 50e6
N = 16
KVCO = 140e6
VMID = 0.85


def params(offset=0.0, icp=50e-6, kvco=KVCO, r=20e3, c1=16e-12, c2=1e-12):
    """A loop with a linear ring at 800 MHz at vmid and a matched pump."""
    vctrl = np.linspace(0.0, 1.8, 19)
    ring = loop_model.Ring(vctrl, {0: N * FREF + kvco * (vctrl - VMID)})
    return loop_model.Params(fref=FREF, vdd=1.8, vmid=VMID, vlo=VMID - 0.1, vhi=VMID + 0.1, ring=ring,
                             icp_unit=icp / loop_model.DAC_BASE, up_ratio=1.0, down_ratio=1.0,
                             pump_low=0.0, pump_high=1.8, offset=offset, reset=300e-12,
                             r=r, c1=c1, c2=c2, divider_delay=0.0)


def step_response(step, offset=0.0, before=20, after=90, settle=150):
    """Reference and feedback edge times and vctrl around a phase step.

    step is the phase error that the step makes (s). A positive step moves the reference
    earlier, so the feedback is late. The step reaches the reference edge at index before.
    """
    loop = loop_model.Loop(params(offset), N, 0, 0)
    loop.preset = None
    loop.rephase()
    loop.closed = True
    loop.advance()
    vctrl = []
    for k in range(settle + before + after):
        # the step moves the edge that ends this period
        if k == settle + before - 1:
            loop.step = -step
        loop.advance()
        vctrl.append(loop.vctrl)
    refs = np.array(loop.error_times[-before - after:])
    errors = np.array(loop.errors[-before - after:])
    if len(refs) != before + after:
        raise RuntimeError("the model lost a reference edge")
    return refs, refs + errors, np.array(vctrl[-before - after:])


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
    # rounded so that edges closer than the file resolves merge into one time
    time = np.unique(np.round(np.concatenate((ref_times, fb_times, ring_times, refs)), 18))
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
