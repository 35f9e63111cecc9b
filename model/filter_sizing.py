"""Loop filter sizing for a closed-loop bandwidth from a measured oscillator gain.

The filter is R in series with C1, with C2 across both, and C1 = 16 C2. The zero
sits at 0.4 of the crossover: further down the phase margin gains little while the
step response keeps a slow tail that outlasts the lock test's 80 cycles.
"""

import argparse

import numpy as np

RATIO = 16
ZERO = 2.5

# design point: code 19 (24 uA) and the ring's 508 MHz/V near vmid at tt, presets 0.1887 V apart
DESIGN_KVCO = 508e6
DESIGN_CODE = 19
DESIGN_SPAN = 0.1887
FREF = 50e6
COUNT_WINDOW = 64


def pump_current(code):
    """Pump DAC current, (5 + code) x 1 uA."""
    if not 0 <= code <= 31:
        raise ValueError(f"icp code {code} outside 0 to 31")
    return (5 + code) * 1e-6


def count_span(kvco, span, n, fref=FREF, window=COUNT_WINDOW):
    """fb_clk count difference D between the vhi and vlo presets over one count window."""
    return window * kvco * span / (n * fref)


def gain_target(kvco=DESIGN_KVCO, code=DESIGN_CODE, span=DESIGN_SPAN, n=16):
    """The controller's GAIN_TARGET that picks the design code at the design gain."""
    return round((5 + code) * count_span(kvco, span, n))


def icp_code(kvco, span, n, target):
    """The controller's pump code, clamp(round(target / D) - 5, 0, 31)."""
    counts = count_span(kvco, span, n)
    if counts <= 0:
        raise ValueError("the count rises with vctrl in a working loop")
    return min(31, max(0, round(target / counts) - 5))


def open_loop(f, icp, kvco, n, r, c1, c2):
    """Open-loop gain (icp / 2 pi) Z(s) (2 pi Kvco) / (N s), Kvco in Hz/V."""
    s = 2j * np.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * z * kvco / (n * s)


def loop_figures(icp, kvco, n, r, c1, c2):
    """Closed-loop -3 dB bandwidth and phase margin."""
    f = np.logspace(4, 9, 4000)
    gain = open_loop(f, icp, kvco, n, r, c1, c2)
    closed = np.abs(gain / (1 + gain))
    bandwidth = f[np.argmax(closed < 1 / np.sqrt(2))]
    crossover = np.argmax(np.abs(gain) < 1)
    margin = 180 + np.degrees(np.angle(gain[crossover]))
    return bandwidth, margin


def size(icp, kvco, n, bandwidth):
    """R, C1, C2 for the bandwidth, holding C1 = 16 C2 and the zero at crossover / ZERO."""
    best = None
    for r in np.geomspace(1e3, 100e3, 600):
        crossover = icp * r * kvco / n * RATIO / (RATIO + 1)
        c1 = ZERO / (crossover * r)
        c2 = c1 / RATIO
        got, margin = loop_figures(icp, kvco, n, r, c1, c2)
        if best is None or abs(got - bandwidth) < abs(best[3] - bandwidth):
            best = (r, c1, c2, got, margin)
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V")
    parser.add_argument("--icp", type=float, help="A")
    parser.add_argument("--code", type=int, help="pump code in place of --icp")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--bandwidth", type=float, default=2.0e6)
    args = parser.parse_args()
    if (args.icp is None) == (args.code is None):
        parser.error("give exactly one of --icp and --code")
    icp = args.icp if args.icp is not None else pump_current(args.code)
    r, c1, c2, got, margin = size(icp, args.kvco, args.n, args.bandwidth)
    print(f"r_kohm = {r / 1e3:.2f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")
    print(f"bandwidth_mhz = {got / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    main()
