"""Ring bench of qpll: every band at both ends of the vctrl window.

Runs as a signoff command bench, or by hand with --corner, which takes the header
from build/corner and the cells from build/netlist. --top runs band 31 alone, for the
drawn core's own configuration, where signoff gives the extracted ring_core and the
blocks around it come from build/netlist.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import ring_measure  # noqa: E402
from loop import (RING_CELLS, WINDOW, Bench, BenchError, cell_library, library_text,  # noqa: E402
                  resource_cpu, ring_job, run_setting, subckts, top_level)

BANDS = 32
TARGET = 800e6
SWING_BANDS = [0, BANDS - 1]

# twice the loop bench's step and 25 of its 35 ns, which gave its frequencies within 0.3%
# for band 0 at 0.45 V and band 31 at 1.25 V at tt, ss_hot and ff_cold
RUN = "tran 20p 25n 0 20p"
MEASURE_WINDOW = (12e-9, 25e-9)
OUTPUTS = ("v(clk_i)", "v(i_p)")


def band_job(band):
    """One deck per band that runs the low end of the window, then alters vctrl to the high end and runs again.

    The second run starts from its own operating point, so it gives the same waveform as a
    deck of its own, and the deck saves one netlist expansion.
    """
    low, high = WINDOW
    first = f"ring_b{band}_{low * 100:.0f}.dat"
    analysis = "\n".join([RUN, f"wrdata {first} {' '.join(OUTPUTS)}", f"alter vctl dc = {high:.4f}", RUN])
    name, body, *_ = ring_job(band, low, f"b{band}")
    return (name, body, analysis, list(OUTPUTS)), first


def run_bands(bench, bands=range(BANDS)):
    """Frequency at both ends of the window for each band, and the swing of i_p in the runs that keep it."""
    frequency, swing = {}, {}
    jobs = {band: band_job(band) for band in bands}
    for path in (bench.folder / first for _, first in jobs.values()):
        path.unlink(missing_ok=True)
    results = bench.run_many([job for job, _ in jobs.values()])
    for band, (job, first) in jobs.items():
        path = bench.folder / first
        if not path.exists():
            raise BenchError(f"ngspice wrote no {first}; see {job[0]}.log")
        runs = {WINDOW[0]: measure.read_wrdata(path, "time"), WINDOW[1]: results[job[0]]}
        for vctrl, data in runs.items():
            edges = measure.crossings(data["time"], data["v(clk_i)"], bench.vdd / 2, "rise")
            try:
                frequency[band, vctrl] = ring_measure.settled_frequency(edges, *MEASURE_WINDOW)
            except ring_measure.RingMeasureError as error:
                raise BenchError(f"band {band} at vctrl = {vctrl:.2f} V: {error}") from None
            if band in SWING_BANDS:
                swing[band, vctrl] = ring_measure.peak_to_peak(data["time"], data["v(i_p)"], *MEASURE_WINDOW)
    return frequency, swing


def top_band(bench):
    """The top band at both ends of the window, and its swing."""
    band = BANDS - 1
    frequency, swing = run_bands(bench, [band])
    for vctrl in WINDOW:
        print(f"f_band{band}_{vctrl * 100:03.0f}_mhz = {frequency[band, vctrl] / 1e6:.2f}")
        print(f"swing_band{band}_{vctrl * 100:03.0f}_mv = {swing[band, vctrl] * 1e3:.1f}")
    if not frequency[band, WINDOW[1]] > frequency[band, WINDOW[0]]:
        raise BenchError(f"band {band} runs no faster at {WINDOW[1]:.2f} V than at {WINDOW[0]:.2f} V")
    print(f"f_high_mhz = {frequency[band, WINDOW[1]] / 1e6:.2f}")
    print(f"cpu_minutes = {resource_cpu() / 60:.2f}")


def write_table(folder, f_low, f_high):
    lines = ["band,f_045_mhz,f_125_mhz"]
    lines += [f"{band},{low / 1e6:.3f},{high / 1e6:.3f}" for band, (low, high) in enumerate(zip(f_low, f_high))]
    (Path(folder) / "tuning.csv").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder when run by hand")
    parser.add_argument("--top", action="store_true", help="the top band alone, for the drawn core's configuration")
    parser.add_argument("--core", help="a hand run's ring_core netlist in place of the schematic, such as the "
                        "extracted build/extracted/ring_core.spice")
    args = parser.parse_args()

    header, folder, netlist, vdd = run_setting(args.corner, args.dir or ROOT / "build" / "ring" / str(args.corner),
                                               RING_CELLS)

    cells = cell_library(netlist, [])
    if args.core:
        cells["ring_core"] = subckts(Path(args.core).read_text())["ring_core"]
    # the drawn core's configuration gives ring_core alone; bias, replica and buffers stay schematics
    for cell in RING_CELLS:
        if cell not in cells:
            cells.update(subckts((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()))
    bench = Bench(header, library_text(cells, RING_CELLS) + "\n" + top_level(), folder, vdd)
    if args.top:
        top_band(bench)
        return
    frequency, swing = run_bands(bench)

    # band table
    f_low, f_high = ring_measure.tuning_table([frequency[band, WINDOW[0]] for band in range(BANDS)],
                                              [frequency[band, WINDOW[1]] for band in range(BANDS)], BANDS)
    write_table(folder, f_low, f_high)
    worst_band, overlap = ring_measure.worst_overlap(f_low, f_high)
    judged = ring_measure.judged_bands(f_low, f_high)
    meet = 0.5 * (f_high[worst_band] + f_low[worst_band + 1])
    fine = (f_high - f_low) / (0.5 * (f_high + f_low))
    print(f"f_low_mhz = {f_low[0] / 1e6:.2f}")
    print(f"f_high_mhz = {f_high[-1] / 1e6:.2f}")
    print(f"overlap_pct = {overlap * 100:.2f}")
    print(f"overlap_worst_band = {worst_band}")
    print(f"overlap_meet_mhz = {meet / 1e6:.2f}")
    print(f"judged_band_lowest = {judged[0]}")
    print(f"judged_band_highest = {judged[-1]}")
    covering = ring_measure.bands_covering(f_low, f_high, TARGET)
    if covering is None:
        print(f"ring bench: no band spans {TARGET / 1e6:.0f} MHz over the vctrl window", file=sys.stderr)
    else:
        print(f"band_800_lowest = {covering[0]}")
        print(f"band_800_highest = {covering[1]}")
    print(f"f_band0_125_mhz = {f_high[0] / 1e6:.2f}")
    print(f"f_band31_045_mhz = {f_low[-1] / 1e6:.2f}")
    rising, step_band, step = ring_measure.bands_rising(f_low, f_high)
    print(f"bands_rising = {rising}")
    print(f"band_step_min_pct = {step * 100:.2f}")
    print(f"band_step_min_band = {step_band}")
    print(f"fine_range_min_pct = {fine.min() * 100:.2f}")
    print(f"fine_range_min_band = {int(fine.argmin())}")

    # swing per side, in the runs of band 0 and band 31
    for band in SWING_BANDS:
        for vctrl in WINDOW:
            print(f"swing_band{band}_{vctrl * 100:03.0f}_mv = {swing[band, vctrl] * 1e3:.1f}")

    print(f"ring_runs = {len(frequency)}")
    print(f"cpu_minutes = {resource_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ring_measure.RingMeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
