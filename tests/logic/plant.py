import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from detector import IqDetector  # noqa: E402
from loop_model import DAC_BASE, Loop, Params, Ring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_cases.json"
CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"
BANDS = 32
VOLTAGE_POINTS = 17


def load_cases():
    # the model bench points LOGIC_CASES at its own cold starts on a plant it measured
    return json.loads(Path(os.environ.get("LOGIC_CASES", CASES)).read_text())


def load_corners():
    return json.loads(CORNERS.read_text())


def _quadratic(points):
    """Coefficients of the parabola through three (x, y) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    slope01 = (y1 - y0) / (x1 - x0)
    slope12 = (y2 - y1) / (x2 - x1)
    curve = (slope12 - slope01) / (x2 - x0)
    linear = slope01 - curve * (x0 + x1)
    constant = y0 - linear * x0 - curve * x0 * x0
    return constant, linear, curve


def ring_table(corner, change=None):
    """Band frequencies at vmid (MHz), the relative gain (1/V) and the ceiling (MHz) of a plant ring.

    The corner's figures fix band 0 at the low end of the window, the loop's band at vmid and band 31
    at the high end. The fine range is the same share of f in every band, and the band frequencies at
    vmid follow a parabola in the code through those three points.
    """
    change = change or {}
    low, high = corner["window_v"]
    vmid = corner["vmid"]
    gain = corner["gain_mhz_per_v"] / corner["loop_band_at_vmid_mhz"]

    bottom = corner["band_0_at_window_low_mhz"] / (1 + gain * (low - vmid))
    top = corner["band_31_at_window_high_mhz"] / (1 + gain * (high - vmid))
    constant, linear, curve = _quadratic([(0, bottom), (corner["loop_band"], corner["loop_band_at_vmid_mhz"]),
                                          (BANDS - 1, top)])
    at_vmid = [constant + linear * code + curve * code * code for code in range(BANDS)]
    if any(upper <= lower for lower, upper in zip(at_vmid, at_vmid[1:])):
        raise ValueError("band frequencies at vmid do not rise with the code")

    scale = change.get("scale", 1.0)
    band = change.get("band")
    if band is not None:
        edge = high if band == BANDS - 1 else low
        if "at_vmid_mhz" in change:
            scale = change["at_vmid_mhz"] / at_vmid[band]
            if "at_window_end_mhz" in change:
                gain = (change["at_window_end_mhz"] / change["at_vmid_mhz"] - 1) / (edge - vmid)
        elif "at_window_end_mhz" in change:
            scale = change["at_window_end_mhz"] / (at_vmid[band] * (1 + gain * (edge - vmid)))
    at_vmid = [frequency * scale for frequency in at_vmid]
    return at_vmid, gain, change.get("ceiling_mhz")


def build_ring(corner, change=None):
    at_vmid, gain, ceiling = ring_table(corner, change)
    low, high = corner["window_v"]
    vmid = corner["vmid"]
    voltages = [low + (high - low) * k / (VOLTAGE_POINTS - 1) for k in range(VOLTAGE_POINTS)]
    table = []
    for frequency in at_vmid:
        row = [frequency * (1 + gain * (v - vmid)) for v in voltages]
        if ceiling is not None:
            row = [min(value, ceiling) for value in row]
        table.append([value * 1e6 for value in row])
    return Ring(voltages, table)


def corner_figures(name):
    corners = load_corners()
    if name not in corners or name == "common":
        raise KeyError(f"no plant figures for corner {name}")
    return {**corners["common"], **corners[name]}


def measured_params(path):
    """Params written by the model bench, with the ring as a table of bands over vctrl."""
    figures = json.loads(Path(path).read_text())
    ring = figures.pop("ring")
    return Params(ring=Ring(ring["vctrl"], {int(band): row for band, row in ring["bands"].items()}), **figures)


def build_params(case):
    if "plant" in case:
        return measured_params(case["plant"])
    corner = corner_figures(case["corner"])
    vmid = corner["vmid"]
    step = corner["preset_step_v"]
    low, high = corner["window_v"]
    offset = case.get("offset_ps", corner["offset_ps"]) * 1e-12
    return Params(
        fref=corner["fref_hz"], vdd=corner["vdd"], vmid=vmid, vlo=vmid - step, vhi=vmid + step,
        ring=build_ring(corner, case.get("ring")), icp_unit=corner["icp_unit_a"],
        up_ratio=corner["pump_up_ua"] / corner["pump_nominal_ua"],
        down_ratio=corner["pump_down_ua"] / corner["pump_nominal_ua"],
        pump_low=low, pump_high=high, offset=offset, reset=corner["reset_ps"] * 1e-12,
        r=corner["r_ohm"], c1=corner["c1_f"], c2=corner["c2_f"], divider_delay=corner["divider_delay_s"])


def trim_lsb_deg(case, frequency_hz=800e6):
    corner = corner_figures(case["corner"])
    return corner["trim_full_scale_ps"] * 1e-12 / 63 * frequency_hz * 360


def build_detector(case):
    settings = dict(case.get("detector", {"error_deg": 0.0}))
    return IqDetector(lsb_deg=trim_lsb_deg(case, case["n"] * 50e6), **settings)


def new_loop(case, params):
    loop = Loop(params, case["n"], 16, 3)
    loop.jitter = case.get("jitter_ps", 0.0) * 1e-12
    loop.seed = case.get("seed", 1)
    return loop


def settled_trim(detector):
    """Final code of the trim search with every decision taken on a settled detector."""
    finals = []
    for chop in (0, 1):
        code = 0
        for step in (32, 16, 8, 4, 2, 1, 1):
            code += step if detector.settled(code, chop) else -step
            code = max(-63, min(63, code))
        finals.append(code)
    return (finals[0] + finals[1]) >> 1, finals


def loop_gain_error(params, band, n, icp_code, vctrl, gain_target, window_cycles, span=0.01):
    """Loop gain Icp Kvco / N against the target of the pump-gain rule, as a fraction.

    Kvco is the plant ring's own slope at vctrl. The rule aims for (5 + code) D = gain_target, with
    D the count difference between the two presets over window_cycles, so the target of
    (5 + code) Kvco / N is gain_target fref / ((vhi - vlo) window_cycles).
    """
    low = max(vctrl - span, params.ring.vctrl[0])
    high = min(vctrl + span, params.ring.vctrl[-1])
    kvco = (params.ring.frequency(band, high) - params.ring.frequency(band, low)) / (high - low)
    target = gain_target * params.fref / ((params.vhi - params.vlo) * window_cycles)
    return (DAC_BASE + icp_code) * kvco / n / target - 1
