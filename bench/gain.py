"""Gain bench of qpll: loop gain Icp Kvco / N at every N from the pump and ring measured at the corner.

It runs the model bench's band searches, band table and pump run, and nothing of its
noise or cold start. Runs as a signoff command bench, or by hand with --corner.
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
        pump = loop.pump_figures(bench, setup.vlock, setup.locked_code)
        other = setup.others.result()
    settings, _ = model.loop_settings(setup, *other, pump)

    print(f"icp_up_ua = {pump[0] * 1e6:.2f}")
    print(f"icp_down_ua = {pump[1] * 1e6:.2f}")
    for n, state in settings.items():
        print(f"n{n}_band = {state['band']}")
        print(f"n{n}_icp_code = {state['code']}")
        print(f"n{n}_icp_ua = {state['icp'] * 1e6:.2f}")
        print(f"n{n}_vlock = {state['vlock']:.4f}")
        print(f"n{n}_kvco_mhz_per_v = {state['kvco'] / 1e6:.1f}")
        print(f"n{n}_loop_gain_pct = {100 * state['gain_error']:+.1f}")
    print(f"loop_gain_pct = {100 * max((state['gain_error'] for state in settings.values()), key=abs):.1f}")
    print(f"cpu_minutes = {loop.resource_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
