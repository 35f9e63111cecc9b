"""Quadrature bench of qpll: I/Q phase error against trim code, detector thresholds, trim search, error after trim.

Runs as a signoff command bench, or by hand with --corner (and --seed for one mismatch
sample), taking the header from build/corner and the cells from build/netlist.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
import measure  # noqa: E402
import quad_measure as qm  # noqa: E402
from buffer import header_with_seed  # noqa: E402
from loop import (WALK_START, BenchError, band_bits, band_walk, bias_levels, code_drivers, replica_seed,  # noqa: E402
                  run_corner, top_instances)

CELLS = ["bias_gen", "replica_bias", "ring_core", "cml_to_cmos", "prescaler", "iq_detector"]
FREF = loop.FREF
STEP_FREQUENCY = 800e6

# code table: pairs at zero, the major carries and both ends, with code 0 again between the halves
TABLE_CODES = [0, 1, 15, 16, 31, 32, 62, 63, 0, -1, -15, -16, -31, -32, -62, -63, 0]
RING_START = 40e-9
CODE_HOLD = 5e-9
CODE_SETTLE = 1e-9
FINAL_HOLD = 6e-9
# the ring's start-up leaves a slow part that takes some 60 ns at tt and 90 ns at ss_hot to fade
FINAL_START = 90e-9
RING_STEP = 10e-12
TRIM_EDGE = 50e-12

# detector search: first decision after five reference cycles, then a move and a wait before each decision
SKEW_MOVES = [4.0, 2.0, 1.0, 0.5, 0.25, 0.125, 0.0625]
SKEW_WAITS = [[5, 3, 3, 2, 2, 2, 2], [4, 3, 3, 2, 2, 2, 2]]
PIN_WAIT = 2
JUMP_EDGE = 10
FLOP_DELAY = 1e-9
REF_FIRST = 10e-9
READ_DELAY = 2e-9
DETECTOR_STEP = 10e-12


class ShuntedBench(loop.Bench):
    """The loop bench's runner with a 1 Tohm shunt on every node.

    Without the shunts a mismatch sample at ff_cold and N = 12 stopped on a runaway first Newton step.
    """

    def deck(self, name, body, analysis, outputs, extra=""):
        return super().deck(name, body, analysis, outputs, "\n".join(filter(None, [".option rshunt=1e12", extra])))


def trim_drivers(schedule, vdd):
    """trim_i[5:0] and trim_q[5:0] through kit inverters, each code held from its start time."""
    lines = []
    for index, side in enumerate("iq"):
        for bit in range(6):
            net = f"trim_{side}{bit}"
            levels = [0.0 if (qm.trim_bits(code)[index] >> bit) & 1 else vdd for _, code in schedule]
            points = [(0.0, levels[0])]
            for (start, _), before, after in zip(schedule[1:], levels, levels[1:]):
                points += [(start, before), (start + TRIM_EDGE, after)]
            text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
            lines.append(f"vset_{net} set_{net} 0 pwl({text})")
            lines.append(f"xinv_{net} set_{net} 0 0 vstim vstim {net} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def ring_deck(band, vctrl, schedule, vdd, chop_time=None):
    """Ring, replica, bias, both buffers with their loads and the detector, vctrl held, trim codes stepped.

    With a chop time the detector is clocked by the reference and iq_chop rises at that time.
    """
    codes = {"en_bias": 1, "en_vco": 1, "mc": 0, **band_bits(band)}
    if chop_time is None:
        codes.update({"iq_chop": 0, "ref_clk": 0})
        clocked = []
    else:
        clocked = [
            f"vref src_ref 0 pulse({{vdd}} 0 {REF_FIRST:.3e} 80p 80p {0.5 / FREF - 80e-12:.4e} {1 / FREF:.4e})",
            "rref src_ref drive_ref 100",
            "xdrive_ref drive_ref 0 0 vstim vstim ref_clk sky130_fd_sc_hd__inv_2",
            f"vchop set_chop 0 pwl(0 {{vdd}} {chop_time:.6e} {{vdd}} {chop_time + TRIM_EDGE:.6e} 0)",
            "xdrive_chop set_chop 0 0 vstim vstim iq_chop sky130_fd_sc_hd__inv_1",
        ]
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(codes),
        *clocked,
        trim_drivers(schedule, vdd),
        f"vctl ctl 0 {vctrl:.4f}",
        "rctl ctl vctrl 1k",
        top_instances(CELLS),
        "rcp vdd ib_cp 60k",
        "cload_i clk_i 0 200f",
        "cload_q clk_q 0 200f",
        "riq iq_late 0 1meg",
        ".ic v(i_p)=1.1 v(i_n)=0.9 v(q_p)=0.9 v(q_n)=1.1",
        replica_seed(""),
    ])


def code_errors(bench, name, band, vctrl, codes, hold, first=RING_START):
    """Error of each code window of one transient that steps the trim codes, and the ring period."""
    schedule = [(first + k * hold if k else 0.0, code) for k, code in enumerate(codes)]
    stop = first + len(codes) * hold
    data = bench.run(name, ring_deck(band, vctrl, schedule, bench.vdd),
                     f"tran {RING_STEP:.2e} {stop:.4e} 0 {RING_STEP:.2e}", ["v(clk_i)", "v(clk_q)", "v(i_p)", "v(i_n)"])
    crossings = clock_crossings(data, bench.vdd)
    errors, periods = [], []
    for k in range(len(codes)):
        start = first + k * hold
        error, period = qm.window_error_deg(crossings, start + CODE_SETTLE, start + hold, least=2)
        errors.append(error)
        periods.append(period)
    return errors, float(np.mean(periods)), data


def ring_swing(data, start):
    """Amplitude of one ring output and the outputs' common mode after start."""
    after = data["time"] >= start
    positive, negative = data["v(i_p)"][after], data["v(i_n)"][after]
    if len(positive) < 2:
        raise BenchError("the ring run ends before its swing can be read")
    return float(0.5 * (positive.max() - positive.min())), float(np.mean(0.5 * (positive + negative)))


def clock_crossings(data, vdd):
    return {(phase, edge): measure.crossings(data["time"], data[f"v(clk_{phase})"], vdd / 2, edge)
            for phase in "iq" for edge in ("rise", "fall")}


def detector_deck(vdd, frequency, swing):
    """iq_detector alone, fed by two output buffers at code 0 into 200 fF each, with a skew in degrees on node skew.

    The buffers take sines of the ring's measured amplitude and common mode, so the detector sees
    the edges of the real outputs. Kit inverters into 200 fF rise far slower than they fall, and
    that moves both thresholds alike.
    """
    amplitude, common = swing
    phases = {"i": "0", "q": "(90+v(skew))*pi/180"}
    sources = []
    for phase, lag in phases.items():
        for side, sign in (("p", "+"), ("n", "-")):
            sources.append(f"b{phase}{side} src_{phase}{side} 0 v = {common:.4f} {sign} "
                           f"{amplitude:.4f}*sin(2*pi*time*{frequency:.6e} - {lag})")
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        "vskew skew 0 dc 0",
        *sources,
        "xdrive_i src_ip src_in 0 0 0 0 0 0 clk_i vdd 0 cml_to_cmos",
        "xdrive_q src_qp src_qn 0 0 0 0 0 0 clk_q vdd 0 cml_to_cmos",
        "cload_i clk_i 0 200f",
        "cload_q clk_q 0 200f",
        f"vref src_ref 0 pulse({{vdd}} 0 {REF_FIRST:.3e} 80p 80p {0.5 / FREF - 80e-12:.4e} {1 / FREF:.4e})",
        "rref src_ref drive_ref 100",
        "xdrive_ref drive_ref 0 0 vstim vstim ref_clk sky130_fd_sc_hd__inv_2",
        "vchop set_chop 0 dc {vdd}",
        "xdrive_chop set_chop 0 0 vstim vstim iq_chop sky130_fd_sc_hd__inv_1",
        top_instances(["iq_detector"]),
        "cflop iq_late 0 5f",
        ".ic " + " ".join(f"v(xiq.{node})={0.85 * vdd / 1.8:.4f}" for node in ("sum_p", "sum_n", "avg_p", "avg_n")),
    ])


def detector_control(vdd):
    """Successive approximation on the skew in each chop state, decided by iq_late itself.

    The transient stops 2 ns after a reference edge, reads iq_late and moves the skew, so every
    decision sees the averager settled for its wait. The last skew is held for PIN_WAIT cycles,
    over which the skew at the detector's pins is measured.
    """
    lines = ["let s = 0"]
    cycle = 0
    started = False
    holds = []

    def stop_at(cycles):
        nonlocal started
        time = REF_FIRST + cycles / FREF + READ_DELAY
        lines.extend(["delete all", f"stop when time > {time:.6e}"])
        if started:
            lines.append("resume")
        else:
            lines.append(f"tran {DETECTOR_STEP:.2e} {detector_stop():.6e} 0 {DETECTOR_STEP:.2e}")
            started = True
        return time

    for chop, waits in enumerate(SKEW_WAITS):
        if chop:
            lines += [f"alter vchop dc = 0", "let s = 0", "alter vskew dc = 0"]
        for move, wait in zip(SKEW_MOVES, waits):
            cycle += wait
            stop_at(cycle)
            lines += [
                "let late = v(iq_late)[length(v(iq_late)) - 1]",
                f"echo \"decision chop{chop} skew $&s late $&late\"",
                f"if late > {vdd / 2:.4f}",
                f"  let s = s - {move}",
                "else",
                f"  let s = s + {move}",
                "end",
                "alter vskew dc = $&s",
            ]
        start = REF_FIRST + cycle / FREF + READ_DELAY
        cycle += PIN_WAIT
        end = stop_at(cycle)
        holds.append((start, end))
        lines.append(f"echo \"threshold chop{chop} = $&s\"")
    lines += ["delete all", "resume"]
    return "\n".join(lines), holds


def detector_stop():
    cycles = sum(sum(waits) + PIN_WAIT for waits in SKEW_WAITS)
    return REF_FIRST + cycles / FREF + READ_DELAY + 1e-9


def detector_thresholds(bench, frequency, swing):
    """Skew at the detector's pins (degrees, clk_q late) at which iq_late flips, in each chop state."""
    control, holds = detector_control(bench.vdd)
    data = bench.run("detector", detector_deck(bench.vdd, frequency, swing), control, ["v(clk_i)", "v(clk_q)", "v(iq_late)"])
    log = bench.logs["detector"]
    crossings = clock_crossings(data, bench.vdd)
    thresholds, sources = [], []
    for chop, (start, end) in enumerate(holds):
        source, _ = qm.threshold_result(log, chop)
        if abs(source) >= sum(SKEW_MOVES) - SKEW_MOVES[-1]:
            raise BenchError(f"the detector search in chop state {chop} ended at the edge of its range")
        pins, _ = qm.window_error_deg(crossings, start + 1e-9, end)
        thresholds.append(pins)
        sources.append(source)
    return thresholds, sources


def timing_run(bench, band, vctrl, detector):
    """The largest code jump together with a chop change, on the controller's timing, on transistors.

    The run holds a bank end in the chop-low state, then moves to the landing code and the chop-high
    state one flop delay after a reference edge, as the controller does. The decision read TRIM_WAIT
    reference cycles later is compared with the settled one, which is the measured error at the
    landing code against the chop-high threshold.
    """
    start, landing = qm.jump_codes(detector)
    edges = REF_FIRST + np.arange(JUMP_EDGE + qm.TRIM_WAIT + 1) / FREF
    jump = edges[JUMP_EDGE] + FLOP_DELAY
    stop = edges[-1] + READ_DELAY + 1e-9
    schedule = [(0.0, start), (jump, landing)]
    data = bench.run("timing", ring_deck(band, vctrl, schedule, bench.vdd, chop_time=jump),
                     f"tran {RING_STEP:.2e} {stop:.4e} 0 {RING_STEP:.2e}", ["v(clk_i)", "v(clk_q)", "v(iq_late)"])
    late = qm.decisions(data["time"], data["v(iq_late)"], edges[JUMP_EDGE + 1:], READ_DELAY, bench.vdd)
    crossings = clock_crossings(data, bench.vdd)
    error, _ = qm.window_error_deg(crossings, edges[-1] - 4 / FREF, edges[-1])
    settled = int(error > detector.thresholds_deg[1])
    return {"from": start, "to": landing, "decision": int(late[-1]), "settled": settled,
            "margin": error - detector.thresholds_deg[1], "sequence": late}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--seed", type=int, help="by hand: mismatch sample with this seed")
    parser.add_argument("--dir", help="run folder when run by hand")
    parser.add_argument("--divide", type=int, default=loop.N, help="by hand: N, from 12 to 16")
    parser.add_argument("--timing", action="store_true", help="by hand: add the code jump on the controller's timing")
    args = parser.parse_args()
    if not 12 <= args.divide <= 16:
        parser.error("N runs from 12 to 16")
    target = args.divide * FREF

    tag = str(args.corner) if args.divide == loop.N else f"{args.corner}_n{args.divide}"
    tag += "" if args.seed is None else f"_seed{args.seed}"
    header, folder, netlist, vdd = loop.run_setting(args.corner, args.dir or ROOT / "build" / "quad" / tag, CELLS)
    if args.corner and args.seed is not None:
        header = header_with_seed(header, args.seed, folder)

    cells = loop.cell_library(netlist, [])
    bench = ShuntedBench(header, loop.library_text(cells, CELLS) + "\n" + loop.top_level(), folder, vdd)
    vmid = bias_levels(bench)[0]
    band, f_mid = band_walk(bench, vmid, target, WALK_START[run_corner(args.corner)])

    errors, period, data = code_errors(bench, "table", band, vmid, TABLE_CODES, CODE_HOLD)
    swing = ring_swing(data, RING_START)
    zero = [error for code, error in zip(TABLE_CODES, errors) if code == 0]
    table = {code: error for code, error in zip(TABLE_CODES, errors) if code != 0}
    table[0] = float(np.mean(zero))
    codes = sorted(table)
    table_errors = [table[code] for code in codes]
    scale = STEP_FREQUENCY * period
    steps = {low: value * scale for low, value in qm.consecutive_steps(TABLE_CODES, errors).items()}

    thresholds, sources = detector_thresholds(bench, target, swing)
    detector = qm.MeasuredDetector(codes, table_errors, thresholds)
    applied, finals = qm.trim_search(detector)
    final_errors, final_period, _ = code_errors(bench, "final", band, vmid, [applied], FINAL_HOLD, FINAL_START)

    print(f"vmid = {vmid:.4f}")
    print(f"band = {band}")
    print(f"ring_search_mhz = {f_mid / 1e6:.2f}")
    print(f"ring_mhz = {1 / period / 1e6:.2f}")
    print(f"ring_amplitude_v = {swing[0]:.4f}")
    print(f"ring_common_mode_v = {swing[1]:.4f}")
    print(f"untrimmed_error_deg = {table[0]:.4f}")
    print(f"zero_code_spread_deg = {max(zero) - min(zero):.4f}")
    print(f"trim_full_scale_deg = {table[-qm.CODE_LIMIT] - table[qm.CODE_LIMIT]:.3f}")
    for low, value in sorted(steps.items()):
        print(f"trim_step_at_{'m' if low < 0 else ''}{abs(low)}_deg = {value:.4f}")
    print(f"trim_step_deg = {max(steps.values()):.4f}")
    for chop in (0, 1):
        print(f"threshold_chop{chop}_deg = {thresholds[chop]:.4f}")
        print(f"threshold_source_chop{chop}_deg = {sources[chop]:.4f}")
    print(f"detector_offset_chopped_deg = {0.5 * (thresholds[0] + thresholds[1]):.4f}")
    print(f"code_chop0 = {finals[0]}")
    print(f"code_chop1 = {finals[1]}")
    print(f"code = {applied}")
    print(f"search_edge = {int(any(abs(code) == qm.CODE_LIMIT for code in finals))}")
    print(f"bank_margin_deg = {qm.bank_margin_deg(codes, table_errors, thresholds):.3f}")
    print(f"error_model_deg = {detector.error(applied):.4f}")
    print(f"final_mhz = {1 / final_period / 1e6:.2f}")
    print(f"error_deg = {final_errors[0]:.4f}")
    if args.timing:
        result = timing_run(bench, band, vmid, detector)
        print(f"jump_from_code = {result['from']}")
        print(f"jump_to_code = {result['to']}")
        print(f"jump_margin_deg = {result['margin']:.4f}")
        print(f"jump_decision = {result['decision']}")
        print(f"jump_settled = {result['settled']}")
        print(f"jump_match = {int(result['decision'] == result['settled'])}")
        first = qm.settled_from(result["sequence"], result["settled"])
        print(f"jump_settled_cycle = {qm.TRIM_WAIT + 1 if first is None else first + 1}")
    print(f"cpu_minutes = {loop.resource_cpu() / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, qm.QuadMeasureError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
