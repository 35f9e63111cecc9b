"""Pump bench of qpll, as a signoff command bench or by hand with --corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import pump_measure  # noqa: E402
from loop import (CELLS as LOOP_CELLS, CHARGE_OPTION, FREF, TARGET, Bench, BenchError, band_search, beside,  # noqa: E402
                  bias_levels, cell_library, code_drivers, gain_rule, icp_bits, library_text, resource_cpu,
                  ring_frequencies, run_setting, top_level)

CELLS = ["bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter", "ring_core", "replica_bias", "cml_to_cmos",
         "prescaler"]
PERIOD = 1 / FREF
WINDOW = (0.45, 1.25)
LEVELS = {"045": 0.45, "085": 0.85, "125": 1.25}

SKEWS = [0.0, 100e-12, -100e-12, 200e-12, -200e-12]
CYCLES_PER_SKEW = 4
LOCKED_CYCLES = 10
ANALYSED_CYCLES = 5
HARMONICS = 5
# the receiver and two inverters differ by about 10 to 20 ps, corrected from the held runs
FB_LEAD = 0.0


def library(netlist_path):
    """The pump's and the ring's cells, with qpll_analog for the ring's instance lines."""
    cells = cell_library(netlist_path, [])
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise BenchError(f"no netlist for {', '.join(missing)}")
    return library_text(cells, [cell for cell in LOOP_CELLS if cell in cells]) + "\n" + top_level()


def clock_pwl(name, edges, stop, vdd, width=0.5 * PERIOD, edge=200e-12):
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)]
    points.append((stop, 0.0))
    return f"v{name} {name} 0 pwl({' '.join(f'{t:.6e} {v:.4f}' for t, v in points)})"


def detector_body(bench, code, ref_edges, fb_edges, stop, vctrl_line, extra=()):
    """Reference through ref_buffer, feedback through two kit inverters, into pfd, pump and filter."""
    codes = {"en_bias": 1, **icp_bits(code),
             "lf_preset": 0, "lf_preset_lo": 0, "lf_preset_hi": 0}
    enable = ref_edges[0] - 0.5 * PERIOD
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(codes),
        f"vcp_en set_cp_en 0 pwl(0 {{vdd}} {enable:.4e} {{vdd}} {enable + 50e-12:.4e} 0)",
        "xinv_cp_en set_cp_en 0 0 vstim vstim cp_en sky130_fd_sc_hd__inv_1",
        clock_pwl("ref_src", ref_edges, stop, bench.vdd),
        "rref ref_src ref_in 50",
        "cpad ref_in 0 200f",
        "xref ref_in ref_clk vdd 0 ref_buffer",
        clock_pwl("fb_src", fb_edges, stop, bench.vdd),
        "xifb fb_src 0 0 vstim vstim fb_b sky130_fd_sc_hd__inv_1",
        "xifb2 fb_b 0 0 vstim vstim fb_clk sky130_fd_sc_hd__inv_1",
        "xbias en_bias ib_cp ib_rep vmid vlo vhi vdd 0 bias_gen",
        "rrep vdd ib_rep 60k",
        "xpfd ref_clk fb_clk cp_en up up_b dn dn_b vdd 0 pfd",
        "xcp up up_b dn dn_b en_bias icp0 icp1 icp2 icp3 icp4 ib_cp vctrl vdd 0 charge_pump",
        "xlf vctrl vmid vlo vhi lf_preset lf_preset_lo lf_preset_hi vdd 0 loop_filter",
        "cw_ref_clk ref_clk 0 15f",
        "cw_fb_clk fb_clk 0 10f",
        "cw_up up 0 5f",
        "cw_up_b up_b 0 5f",
        "cw_dn dn 0 5f",
        "cw_dn_b dn_b 0 5f",
        "cw_vctrl vctrl 0 20f",
        "cw_vmid vmid 0 20f",
        "cw_vlo vlo 0 20f",
        "cw_vhi vhi 0 20f",
        "cw_ib_cp ib_cp 0 20f",
        vctrl_line,
        *extra,
    ])


def skews_at_pins(data, vdd, count):
    ref = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb_clk)"], vdd / 2, "rise")
    if len(ref) < count or len(fb) < count:
        raise BenchError(f"expected {count} clock edges at the pfd, saw {len(ref)} and {len(fb)}")
    return ref[:count], fb[:count] - ref[:count]


def held_offset(bench, code, vctrl, tag, lead=FB_LEAD):
    """Zero-charge skew at the pfd pins with vctrl held, from the net charge per cycle at each skew."""
    count = len(SKEWS) * CYCLES_PER_SKEW
    ref_edges = [PERIOD * (k + 1) for k in range(count)]
    fb_edges = [edge - lead + SKEWS[k // CYCLES_PER_SKEW] for k, edge in enumerate(ref_edges)]
    stop = PERIOD * (count + 1)
    body = detector_body(bench, code, ref_edges, fb_edges, stop, f"vhold vctrl 0 {vctrl:.4f}",
                         [f".ic v(xcp.vdum)={vctrl:.4f}"])
    data = bench.run(f"held_{tag}", body, f"tran 10p {stop:.4e} 0 50p",
                     ["v(ref_clk)", "v(fb_clk)", "i(vhold)"], CHARGE_OPTION)
    ref, skew = skews_at_pins(data, bench.vdd, count)

    # the pump's current leaves vctrl through the holding source; the first cycle of each skew settles
    skews, charges = [], []
    for group in range(len(SKEWS)):
        cycles = range(group * CYCLES_PER_SKEW + 1, (group + 1) * CYCLES_PER_SKEW)
        windows = [(ref[k] - 0.5 * PERIOD, ref[k] + 0.5 * PERIOD) for k in cycles]
        charges.append(sum(pump_measure.integrate(data["time"], data["i(vhold)"], *w) for w in windows) / len(windows))
        skews.append(sum(skew[k] for k in cycles) / len(windows))
    offset, slope = pump_measure.zero_charge_offset(skews, charges)
    programmed = [SKEWS[k // CYCLES_PER_SKEW] for k in range(count)]
    lead_error = sum(s - p for s, p in zip(skew, programmed)) / count
    return offset, slope, float(lead_error)


def locked_run(bench, code, vlock, skew):
    """Free filter preset to vlock, feedback at the zero-charge skew; vctrl ripple and reset pulses."""
    ref_edges = [PERIOD * (k + 1) for k in range(LOCKED_CYCLES)]
    fb_edges = [edge + skew for edge in ref_edges]
    stop = PERIOD * (LOCKED_CYCLES + 0.5)
    ic = f".ic v(vctrl)={vlock:.4f} v(xlf.mid)={vlock:.4f} v(xcp.vdum)={vlock:.4f}"
    body = detector_body(bench, code, ref_edges, fb_edges, stop, "* vctrl free", [ic])
    data = bench.run("locked", body, f"tran 10p {stop:.4e} 0 50p",
                     ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xpfd.rst_b)"], CHARGE_OPTION)
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder when run by hand")
    args = parser.parse_args()

    header, folder, netlist, vdd = run_setting(args.corner, args.dir or ROOT / "build" / "pump" / str(args.corner),
                                               CELLS)
    bench = Bench(header, library(netlist), folder, vdd)

    # ring gain on the band the controller picks, between the filter's two preset levels, as the
    # controller measures it; the pump code follows the controller's gain rule
    vmid, vlo, vhi = bias_levels(bench)
    band, f_mid = band_search(bench, vmid)
    ends = ring_frequencies(bench, [(band, vlo, "kv_low"), (band, vhi, "kv_high")])
    f_low, f_high = ends[band, vlo], ends[band, vhi]
    kvco = (f_high - f_low) / (vhi - vlo)
    if kvco <= 0:
        raise BenchError(f"ring gain is not positive ({kvco / 1e6:.1f} MHz/V)")
    levels, freqs = [vlo, vmid, vhi], [f_low, f_mid, f_high]
    if not freqs[0] < freqs[1] < freqs[2]:
        raise BenchError("ring frequency does not rise from vlo to vhi: "
                         + ", ".join(f"{f / 1e6:.1f}" for f in freqs) + " MHz")
    vlock = float(np.interp(TARGET, freqs, levels, left=np.nan, right=np.nan))
    if np.isnan(vlock):
        # outside the preset levels: extrapolate with the measured gain
        vlock = vmid + (TARGET - f_mid) / kvco
    vlock = min(WINDOW[1], max(WINDOW[0], vlock))
    code, _ = gain_rule(f_low, f_high)

    # zero-charge offset across the window and at the locked vctrl
    with beside() as side:
        runs = {name: side.submit(held_offset, bench, code, level, name) for name, level in LEVELS.items()}
        offset_lock, gain, lead_error = held_offset(bench, code, vlock, "lock")
        offsets = {name: run.result()[0] for name, run in runs.items()}
    lead_errors = [run.result()[2] for run in runs.values()] + [lead_error]

    # locked run, with the source skew corrected for the measured path difference
    lead = FB_LEAD + sum(lead_errors) / len(lead_errors)
    data = locked_run(bench, code, vlock, offset_lock - lead)
    ref, skew = skews_at_pins(data, vdd, LOCKED_CYCLES)
    first = LOCKED_CYCLES - ANALYSED_CYCLES - 1
    t0 = ref[first] - 0.5 * PERIOD
    amplitudes = pump_measure.harmonic_amplitudes(data["time"], data["v(vctrl)"], FREF, t0,
                                                  ANALYSED_CYCLES, HARMONICS)
    spur, harmonic = pump_measure.worst_spur(amplitudes, kvco, FREF)
    window = (data["time"] >= t0) & (data["time"] <= t0 + ANALYSED_CYCLES * PERIOD)
    ripple = data["v(vctrl)"][window]
    drift = (pump_measure.integrate(data["time"], data["v(vctrl)"], t0 + (ANALYSED_CYCLES - 1) * PERIOD,
                                    t0 + ANALYSED_CYCLES * PERIOD)
             - pump_measure.integrate(data["time"], data["v(vctrl)"], t0, t0 + PERIOD)) * FREF
    resets = pump_measure.low_pulse_widths(data["time"], data["v(xpfd.rst_b)"], vdd / 2)
    if len(resets) < ANALYSED_CYCLES:
        raise BenchError(f"saw {len(resets)} pfd reset pulses in {LOCKED_CYCLES} cycles")

    print(f"vmid = {vmid:.4f}")
    print(f"vlo = {vlo:.4f}")
    print(f"vhi = {vhi:.4f}")
    print(f"band = {band}")
    print(f"ring_vmid_mhz = {f_mid / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_code = {code}")
    print(f"charge_gain_ua = {gain * 1e6:.2f}")
    print(f"vctrl_lock = {vlock:.4f}")
    for name in LEVELS:
        print(f"offset_{name}_ps = {offsets[name] * 1e12:.2f}")
    print(f"offset_lock_ps = {offset_lock * 1e12:.2f}")
    print(f"locked_skew_ps = {1e12 * sum(skew[first:]) / len(skew[first:]):.2f}")
    print(f"vctrl_drift_uv_per_cycle = {drift / (ANALYSED_CYCLES - 1) * 1e6:.2f}")
    print(f"ripple_pp_mv = {(ripple.max() - ripple.min()) * 1e3:.3f}")
    for k, amplitude in enumerate(amplitudes, start=1):
        print(f"ripple_h{k}_uv = {amplitude * 1e6:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"reset_ps = {resets[-ANALYSED_CYCLES:].mean() * 1e12:.1f}")
    print(f"cpu_minutes = {resource_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, pump_measure.PumpMeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
