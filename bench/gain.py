"""Gain bench of qpll: loop gain Icp Kvco / N at every N from the pump and ring measured at that N.

It runs the model bench's band searches and band table to find each N's band, pump code
and a first lock point, and nothing of its noise or cold start. At every N it then runs
the ring at 20 mV either side of the lock point in that N's band, which gives the ring's
local gain and the lock point itself, and the pump at that N's code with vctrl held at
that lock point. Runs as a signoff command bench, or by hand with --corner.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

CELLS = ["bias_gen", "ref_buffer", "pfd", "charge_pump", "ring_core", "replica_bias", "cml_to_cmos", "prescaler"]

# the ring's local gain is the slope over 20 mV either side of the lock point
SLOPE_SPAN = 0.02
# a second pair of ring runs, centred on the lock point that the first pair gave, is run
# when that point lies further than this from the first pair's centre
CENTRE_TOLERANCE = 0.005
PASSES = 2


class GainError(Exception):
    pass


def slope_levels(centre):
    """vctrl of the two ring runs about a centre, as the ring deck writes them (0.1 mV)."""
    return round(centre - SLOPE_SPAN, 4), round(centre + SLOPE_SPAN, 4)


def lock_from_pair(levels, frequencies, target):
    """Lock point and local gain from the ring's frequency at two vctrl levels.

    The lock point is where the line through the two points reaches the target; it must
    lie between them, so that the gain is the slope about the lock point.
    """
    (v_low, v_high), (f_low, f_high) = levels, frequencies
    if not f_high > f_low:
        raise GainError(f"the ring runs {f_low / 1e6:.2f} MHz at {v_low:.4f} V and {f_high / 1e6:.2f} MHz "
                        f"at {v_high:.4f} V, so it does not rise with vctrl there")
    gain = (f_high - f_low) / (v_high - v_low)
    return v_low + (target - f_low) / gain, gain, f_low <= target <= f_high


def ring_slopes(bench, settings, grid, rows):
    """Lock point and local ring gain at every N, from ring runs about each lock point, side by side.

    The first pair of every N is centred on the lock point that the band rows give. An N
    whose lock point then lies further than CENTRE_TOLERANCE from that centre runs a
    second pair centred on it. After the last pass each lock point must lie between its
    pair. Returns ({n: (vlock, kvco, passes)}, ring runs made).
    """
    centres = {n: model.lock_point(grid, rows[state["band"]], n * model.FREF) for n, state in settings.items()}
    found, runs = {}, 0
    for attempt in range(PASSES):
        pairs = {n: slope_levels(centre) for n, centre in centres.items()}
        requests = [(settings[n]["band"], level, f"n{n}_s{attempt}_{side}")
                    for n, levels in pairs.items() for side, level in zip(("lo", "hi"), levels)]
        measured = loop.ring_frequencies(bench, requests)
        runs += len(requests)
        recentre = {}
        for n, levels in pairs.items():
            band = settings[n]["band"]
            try:
                vlock, gain, inside = lock_from_pair(levels, [measured[band, level] for level in levels],
                                                     n * model.FREF)
            except GainError as error:
                raise loop.BenchError(f"N = {n}, band {band}: {error}") from None
            if abs(vlock - centres[n]) <= CENTRE_TOLERANCE:
                found[n] = (vlock, gain, attempt + 1)
            elif attempt + 1 < PASSES:
                recentre[n] = vlock
            elif inside:
                found[n] = (vlock, gain, attempt + 1)
            else:
                raise loop.BenchError(f"N = {n}, band {band}: the lock point {vlock:.4f} V lies outside "
                                      f"{levels[0]:.4f} to {levels[1]:.4f} V after {PASSES} pairs of ring runs")
        centres = recentre
        if not centres:
            break
    return found, runs


def pump_at_every_n(bench, settings, slopes):
    """Pump gain each way at every N's code with vctrl held at that N's lock point, side by side."""
    with loop.beside() as side:
        runs = {n: side.submit(loop.pump_figures, bench, slopes[n][0], state["code"], name=f"pump_n{n}")
                for n, state in settings.items()}
        pumps = {n: run.result() for n, run in runs.items()}
    for n, (up, down, *_) in pumps.items():
        if not (up > 0 and down > 0):
            raise loop.BenchError(f"N = {n}: the pump gives {up * 1e6:.2f} uA up and {down * 1e6:.2f} uA down")
    return pumps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder when run by hand")
    args = parser.parse_args()

    header, folder, netlist, vdd = loop.run_setting(args.corner, args.dir or ROOT / "build" / "gain" / str(args.corner),
                                                    CELLS)
    cells = loop.cell_library(netlist, [])
    bench = loop.Bench(header, loop.library_text(cells, CELLS) + "\n" + loop.top_level(), folder, vdd)

    with loop.beside() as side:
        setup = model.locked_table(bench, side)
        other = setup.others.result()
    settings, rows = model.loop_codes(setup, *other)
    slopes, ring_runs = ring_slopes(bench, settings, setup.grid, rows)
    pumps = pump_at_every_n(bench, settings, slopes)

    errors = {}
    for n, state in settings.items():
        vlock, kvco, passes = slopes[n]
        up, down, *_ = pumps[n]
        icp = 0.5 * (up + down)
        # the band rows' estimate of the lock point and gain, beside the measured one
        row = rows[state["band"]]
        estimate = model.lock_point(setup.grid, row, n * model.FREF)
        errors[n] = icp * kvco / n / model.design_gain() - 1
        print(f"n{n}_band = {state['band']}")
        print(f"n{n}_icp_code = {state['code']}")
        print(f"n{n}_icp_up_ua = {up * 1e6:.2f}")
        print(f"n{n}_icp_down_ua = {down * 1e6:.2f}")
        print(f"n{n}_icp_ua = {icp * 1e6:.2f}")
        print(f"n{n}_vlock = {vlock:.4f}")
        print(f"n{n}_vlock_rows = {estimate:.4f}")
        print(f"n{n}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"n{n}_kvco_rows_mhz_per_v = {model.local_gain(setup.grid, row, estimate) / 1e6:.1f}")
        print(f"n{n}_slope_passes = {passes}")
        print(f"n{n}_loop_gain_pct = {100 * errors[n]:+.1f}")
    print(f"loop_gain_pct = {100 * max(errors.values(), key=abs):.1f}")
    print(f"ring_slope_runs = {ring_runs}")
    print(f"cpu_minutes = {loop.resource_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
