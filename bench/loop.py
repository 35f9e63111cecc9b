"""Closed-loop bench of qpll on transistors.

Runs as a signoff command bench (it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR), or by hand with --corner, which takes the header from
build/corner and the cells from build/netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

PDK_ROOT = os.environ["PDK_ROOT"]
STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter", "ring_core",
         "replica_bias", "cml_to_cmos", "iq_detector", "prescaler", "program_counter"]
STAND_INS = {
    "bias_gen": "bias_gen.spice", "ref_buffer": "ref_buffer.spice", "pfd": "pfd.spice",
    "charge_pump": "charge_pump.spice", "loop_filter": "loop_filter.spice",
    "ring_core": "ring_core.spice", "replica_bias": "ring_core.spice",
    "cml_to_cmos": "cml_to_cmos.spice", "iq_detector": "iq_detector.spice",
    "prescaler": "divider.spice", "program_counter": "divider.spice",
}

FREF = 50e6
N = 16
SWALLOW = N - 12
ICP_CODE = 0
TARGET = N * FREF
STEP_CYCLE = 4
CYCLES_AFTER_STEP = 82
STEP_PS = 1000

# bias nets between replica_bias and ring_core, and the filter's C1 node
RING_BIAS = "vtail vsteer vhead vmid"
FILTER_NODE = "xqpll.xlf.mid"


class BenchError(Exception):
    pass


def subckts(text):
    """Split a netlist into its subcircuits by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def cell_library(netlist_path, stand_ins):
    cells = subckts(Path(netlist_path).read_text())
    behavioural = ROOT / "bench" / "behavioural"
    for cell in stand_ins:
        ties = "\n".join(f"rtie_{net} {net} vss 1meg" for net in RING_BIAS.split())
        text = (behavioural / STAND_INS[cell]).read_text()
        model = subckts(text.replace("@RINGBIAS@", RING_BIAS).replace("@RINGBIASTIES@", ties))
        cells[cell] = model[cell]
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise BenchError(f"no netlist for {', '.join(missing)}")
    top = (ROOT / "netlist" / "qpll_analog.spice").read_text()
    return "\n".join(cells[cell] for cell in CELLS) + "\n" + top


class Bench:
    def __init__(self, header, library, folder, vdd):
        self.header = header
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "cells.spice").write_text(library)
        self.library = library
        self.vdd = vdd

    def run(self, name, body, analysis, outputs):
        """Run one deck and return its waveforms."""
        wave = self.folder / f"{name}.dat"
        deck = self.folder / f"{name}.spice"
        deck.write_text("\n".join([
            f"* qpll loop bench: {name}",
            f".include {self.header}",
            f".include {STDCELLS}",
            ".include cells.spice",
            f".param vdd={self.vdd}",
            ".option method=trap",
            body,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=14",
            analysis,
            f"wrdata {wave.name} {' '.join(outputs)}",
            "rusage tranpoints trantime",
            ".endc",
            ".end",
        ]) + "\n")
        if wave.exists():
            wave.unlink()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not wave.exists():
            raise BenchError(f"ngspice failed on {name}; see {log}")
        if re.search(r"^\s*(Error|doAnalyses:)", result.stdout + result.stderr, re.M):
            raise BenchError(f"ngspice reported an error on {name}; see {log}")
        self.last_log = result.stdout
        return measure.read_wrdata(wave)

    def run_cost(self):
        """Timepoints and transient CPU seconds of the last run."""
        points = re.search(r"Transient timepoints = (\d+)", self.last_log)
        seconds = re.search(r"Transient analysis time = (\S+)", self.last_log)
        if not (points and seconds):
            raise BenchError("ngspice printed no transient statistics")
        return int(points.group(1)), float(seconds.group(1))


def device_count(library, top):
    """Devices under one instance of top, a kit transistor or a passive counting one."""
    cells = {name: body.splitlines()[1:-1] for name, body in subckts(library).items()}
    counts = {}

    def count(name):
        if name not in counts:
            total = 0
            for line in cells[name]:
                fields = line.split()
                if not fields or fields[0][0] in "*.+":
                    continue
                if fields[0][0] in "xX":
                    model = next((f for f in reversed(fields[1:]) if "=" not in f), "").lower()
                    total += count(model) if model in cells else 1
                elif fields[0][0].lower() in "mrcdqlbvia":
                    total += 1
            counts[name] = total
        return counts[name]

    return count(top)


def resource_cpu():
    import resource
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def code_drivers(codes, vdd_node="vstim"):
    """Static controller outputs through kit inverters, one inverter for each bus level."""
    lines = []
    groups = {}
    for net, value in codes.items():
        bus = re.sub(r"\d+$", "", net)
        groups.setdefault((bus, value), []).append(net)
    for (bus, value), nets in groups.items():
        driver = f"{bus}_{value}"
        level = "0" if value else "{vdd}"
        lines.append(f"vset_{driver} set_{driver} 0 {level}")
        lines.append(f"xinv_{driver} set_{driver} 0 0 {vdd_node} {vdd_node} {nets[0]} sky130_fd_sc_hd__inv_1")
        lines += [f"rtie_{net} {nets[0]} {net} 1" for net in nets[1:]]
    return "\n".join(lines)


def ring_wires():
    """The wire estimates of qpll_analog on the nets that set the ring's frequency."""
    nets = ["i_p", "i_n", "q_p", "q_n", "vtail", "vsteer", "vhead", "vmid", "ib_rep", "vctrl"]
    estimates = {}
    for line in (ROOT / "netlist" / "qpll_analog.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_") and fields[1] in nets:
            estimates[fields[1]] = f"{fields[0]} {fields[1]} 0 {fields[3]}"
    missing = [net for net in nets if net not in estimates]
    if missing:
        raise BenchError(f"qpll_analog has no wire estimate on {', '.join(missing)}")
    return "\n".join(estimates[net] for net in nets)


def replica_seed(path):
    """Starting guesses for the replica's loops, which also admit a false DC solution."""
    return (f".nodeset v({path}xrep.rep_rail)=1.3 v({path}xrep.rep_out)=0.8 "
            f"v({path}vtail)=0.7 v({path}vhead)=1.45")


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def ring_frequency(bench, band, vctrl, tag):
    """Free-running ring with its replica and both buffers, vctrl held."""
    codes = {"en_vco": 1, **band_bits(band)}
    codes.update({f"trim{bit}": 0 for bit in range(6)})
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(codes),
        "vctl ctl 0 " + f"{vctrl:.4f}",
        "rctl ctl vctrl 1k",
        "xbias vstim ib_cp ib_rep vmid vdd 0 bias_gen",
        "rcp vdd ib_cp 60k",
        f"xrep en_vco ib_rep vctrl {' '.join(f'band{b}' for b in range(5))} {RING_BIAS} vdd 0 replica_bias",
        f"xring i_p i_n q_p q_n vctrl {' '.join(f'band{b}' for b in range(5))} {RING_BIAS} vdd 0 ring_core",
        "xbuf_i i_p i_n trim0 trim1 trim2 trim3 trim4 trim5 clk_i vdd 0 cml_to_cmos",
        "xbuf_q q_p q_n trim0 trim1 trim2 trim3 trim4 trim5 clk_q vdd 0 cml_to_cmos",
        "cload_i clk_i 0 215f",
        "cload_q clk_q 0 215f",
        ring_wires(),
        ".ic v(i_p)=1.1 v(i_n)=0.9",
        replica_seed(""),
    ])
    data = bench.run(f"ring_{tag}", body, "tran 10p 35n 0 10p", ["v(clk_i)"])
    edges = measure.crossings(data["time"], data["v(clk_i)"], bench.vdd / 2, "rise")
    return measure.mean_frequency(edges, 15e-9, 35e-9)


def band_search(bench, vmid):
    """Successive approximation on the band code at vmid, as the controller runs it."""
    code = 0
    found = {}
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        found[trial] = ring_frequency(bench, trial, vmid, f"b{trial}")
        if found[trial] <= TARGET:
            code = trial
    if code not in found:
        found[code] = ring_frequency(bench, code, vmid, f"b{code}")
    if code < 31:
        if code + 1 not in found:
            found[code + 1] = ring_frequency(bench, code + 1, vmid, f"b{code + 1}")
        if abs(found[code + 1] - TARGET) < abs(found[code] - TARGET):
            code += 1
    return code, found[code]


def pump_figures(bench, vctrl, skew=1e-9):
    """Pump gain each way and its offset, from the net charge per cycle at three feedback skews."""
    period = 1 / FREF
    cycles = 8
    skews = [0.0, skew, -skew]
    stop = (len(skews) * cycles + 0.5) * period
    ref_edges = [k * period + 2e-9 for k in range(len(skews) * cycles)]
    fb_edges = [edge + skews[k // cycles] for k, edge in enumerate(ref_edges)]
    codes = {"cp_en": 1, "icp0": ICP_CODE & 1, "icp1": ICP_CODE >> 1}
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(codes),
        clock_source("ref", ref_edges, stop, bench.vdd),
        clock_source("fb", fb_edges, stop, bench.vdd),
        "xiref ref_src 0 0 vstim vstim ref_b sky130_fd_sc_hd__inv_1",
        "xiref2 ref_b 0 0 vstim vstim ref_clk sky130_fd_sc_hd__inv_1",
        "xifb fb_src 0 0 vstim vstim fb_b sky130_fd_sc_hd__inv_1",
        "xifb2 fb_b 0 0 vstim vstim fb_clk sky130_fd_sc_hd__inv_1",
        "xbias vstim ib_cp ib_rep vmid vdd 0 bias_gen",
        "xpfd ref_clk fb_clk cp_en up up_b dn dn_b vdd 0 pfd",
        "xcp up up_b dn dn_b cp_en icp0 icp1 ib_cp vctrl vdd 0 charge_pump",
        "rrep vdd ib_rep 60k",
        f"vhold vctrl 0 {vctrl:.4f}",
    ])
    data = bench.run("pump", body, f"tran 10p {stop:.4e}", ["i(vhold)"])
    t, into = data["time"], data["i(vhold)"]

    # mean current into vctrl over the last five cycles of each skew
    mean = [measure.average_power(t, into, 1.0, (index + 1) * cycles * period - 5 * period,
                                  (index + 1) * cycles * period)
            for index in range(len(skews))]
    up = (mean[1] - mean[0]) * period / skew
    down = (mean[0] - mean[2]) * period / skew
    # a net current out of vctrl is made up in lock by feedback arriving that much late
    offset = -mean[0] * period / (0.5 * (up + down))
    return up, down, offset


def clock_source(name, edges, stop, vdd, width=10e-9, edge=100e-12):
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)]
    points.append((stop, 0.0))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({text})"


def loop_run(bench, band, vlock):
    period = 1 / FREF
    stop = (STEP_CYCLE + CYCLES_AFTER_STEP + 2) * period
    step_time = (STEP_CYCLE + 1.5) * period
    # the reference waits one period, so the divider sits in its start state before cp_en rises
    edges = [(k + 1) * period + 2e-9 + (STEP_PS * 1e-12 if k > STEP_CYCLE else 0.0)
             for k in range(STEP_CYCLE + CYCLES_AFTER_STEP + 1)]
    codes = {"en_bias": 1, "en_vco": 1, "lf_preset": 0, "iq_chop": 0,
             **band_bits(band), "icp0": ICP_CODE & 1, "icp1": ICP_CODE >> 1}
    codes.update({f"swallow{bit}": (SWALLOW >> bit) & 1 for bit in range(3)})
    codes.update({f"trim_i{bit}": 0 for bit in range(6)})
    codes.update({f"trim_q{bit}": 0 for bit in range(6)})
    ports = ["ref_in", "en_bias", "en_vco", "cp_en", "lf_preset", "iq_chop",
             *[f"band{b}" for b in range(5)], *[f"swallow{b}" for b in range(3)], "icp0", "icp1",
             *[f"trim_i{b}" for b in range(6)], *[f"trim_q{b}" for b in range(6)],
             "ref_clk", "fb_clk", "iq_late", "clk_i", "clk_q", "vdd", "0"]
    # cp_en is launched by the controller's flip-flop just after the first reference edge
    en_time = edges[0] + 0.4e-9
    ref_points = ["0 0"]
    for start in edges:
        ref_points += [f"{start:.6e} 0", f"{start + 0.2e-9:.6e} {{vdd}}",
                       f"{start + 0.5 * period:.6e} {{vdd}}", f"{start + 0.5 * period + 0.2e-9:.6e} 0"]
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(codes),
        f"vcpen set_cp_en 0 pwl(0 {{vdd}} {en_time:.4e} {{vdd}} {en_time + 50e-12:.4e} 0)",
        "xinv_cp_en set_cp_en 0 0 vstim vstim cp_en sky130_fd_sc_hd__inv_1",
        f"vref ref_src 0 pwl({' '.join(ref_points)})",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 200f",
        "xqpll " + " ".join(ports) + " qpll_analog",
        "cload_i clk_i 0 200f",
        "cload_q clk_q 0 200f",
        "riq iq_late 0 1meg",
        f".ic v(xqpll.vctrl)={vlock:.4f} v({FILTER_NODE})={vlock:.4f} v(xqpll.i_p)=1.1 v(xqpll.i_n)=0.9",
        replica_seed("xqpll."),
    ])
    outputs = ["v(ref_clk)", "v(fb_clk)", "v(clk_i)", "v(xqpll.vctrl)", "i(vsup)"]
    data = bench.run("loop", body, f"tran 25p {stop:.4e} 0 25p", outputs)
    (bench.folder / "step_time.txt").write_text(f"{step_time:.6e}\n")
    (bench.folder / "closed_time.txt").write_text(f"{en_time:.6e}\n")
    start = data["v(xqpll.vctrl)"][0]
    if abs(start - vlock) > 0.02:
        raise BenchError(f"vctrl starts at {start:.3f} V, not at its preset {vlock:.3f} V")

    # the pfd and the divider are held until cp_en rises, so edges before it are no pfd events
    closed = data["time"] >= en_time
    return {name: values[closed] for name, values in data.items()}, step_time


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder when run by hand")
    parser.add_argument("--stand-in", default="", help="cells replaced by behavioural models, or 'all'")
    parser.add_argument("--vlock", type=float, help="skip the ring and pump runs; preset vctrl")
    parser.add_argument("--band", type=int)
    args = parser.parse_args()

    if args.corner:
        header = str(ROOT / "build" / "corner" / f"{args.corner}.spice")
        folder = args.dir or str(ROOT / "build" / "loop" / args.corner)
        Path(folder).mkdir(parents=True, exist_ok=True)
        netlist = Path(folder) / "netlist_in.spice"
        netlist.write_text("\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                                     for cell in CELLS
                                     if (ROOT / "build" / "netlist" / f"{cell}.spice").exists()))
        vdd = float(re.search(r"\.param vdd=(\S+)", Path(header).read_text()).group(1))
    else:
        header = os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    stand_ins = CELLS if args.stand_in == "all" else [c for c in args.stand_in.split(",") if c]

    bench = Bench(header, cell_library(netlist, stand_ins), folder, vdd)
    vmid = 0.472 * vdd
    if args.vlock is None:
        band, f_mid = band_search(bench, vmid)
        f_low = ring_frequency(bench, band, vmid - 0.1, "kv_low")
        f_high = ring_frequency(bench, band, vmid + 0.1, "kv_high")
        kvco = (f_high - f_low) / 0.2
        vlock = vmid + (TARGET - f_mid) / kvco
        up, down, offset = pump_figures(bench, vlock)
        print(f"band = {band}")
        print(f"ring_vmid_mhz = {f_mid / 1e6:.2f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"vctrl_preset = {vlock:.4f}")
        print(f"icp_up_ua = {up * 1e6:.2f}")
        print(f"icp_down_ua = {down * 1e6:.2f}")
        print(f"pump_offset_ps = {offset * 1e12:.2f}")
    else:
        band, vlock = args.band, args.vlock

    data, step_time = loop_run(bench, band, vlock)
    points, seconds = bench.run_cost()
    devices = device_count(bench.library + Path(STDCELLS).read_text(), "qpll_analog")
    result = measure.analyse_loop(data, step_time, N, FREF, vdd, supply="i(vsup)")
    print(f"locked = {result['locked']}")
    print(f"phase_error_ps = {result['phase_error_ps']:.2f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"ring_mhz = {result['ring_mhz']:.3f}")
    print(f"loop_devices = {devices}")
    print(f"loop_timepoints = {points}")
    print(f"device_step_us = {seconds / (devices * points) * 1e6:.4f}")
    print(f"cpu_minutes = {resource_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
