"""Closed-loop bench of qpll.

Runs as a signoff command bench (it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR), or by hand with --corner, which takes the header from
build/corner and the cells from build/netlist. --whole runs the whole-transistor
settle instead of the settling run and the two short runs.
"""

import argparse
import atexit
import concurrent.futures
import contextlib
import functools
import itertools
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402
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
PFD_GATES = ["sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__and2_1"]
SETTLE_CELLS = ["bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter", *PFD_GATES]

FREF = 50e6
PERIOD = 1 / FREF
N = 16
SWALLOW = N - 12
TARGET = N * FREF
RTL = ROOT / "rtl" / "qpll_ctrl.sv"

# settling run: 1 ns step after four cycles, run lengths doubled up to the cap
STEP_CYCLE = 4
STEP = 1e-9
SETTLE_CYCLES = [100, 200, 400]
# step ceiling of the settling run; halving it moved phase_error by less than 5 ps at every
# corner (design note 'Settling run's static phase error moves with its step ceiling')
SETTLE_CEILING = 50e-12

# ngspice's default charge tolerance, 10 fC, lets its timestep control pass over the pump's
# femtocoulomb charge per cycle, so every deck whose figure is that charge runs with this one
# (design note 'Pump charge passed over by the default charge tolerance')
CHARGE_OPTION = ".option chgtol=1e-17"

# short runs: five cycles after the aligned edge, each way, so ten stepped cycles in all
SHORT_STEP = 300e-12
SHORT_CYCLES = 5
# the ring runs within 1% of its lock frequency from its first cycle, so the reference needs no period's wait
SHORT_START = 10e-9
SIGN_SHARE = 1 / 3
SIGN_LEAST = 3

# ring table of the band in use besides vlo, vmid and vhi, and the window the pump holds its current over
RING_POINTS = [0.45, 0.65, 1.05, 1.25]
WINDOW = (0.45, 1.25)

# bias nets between replica_bias and ring_core, and the filter's C1 node
RING_BIAS = "vtail vsteer vhead vmid"
FILTER_NODE = "xqpll.xlf.mid"

# ngspice processes of one bench at once, each on one thread; the Makefile sets it and runs
# signoff with the cores divided by it, and a run outside make takes one
WIDTH = int(os.environ.get("BENCH_WIDTH", "1"))
if WIDTH < 1:
    raise SystemExit(f"BENCH_WIDTH is {WIDTH}; a bench runs at least one ngspice")


class BenchError(Exception):
    pass


# ngspice can print the initial solution's failed first Newton try in place of a pause's own message
STALE_PAUSE = re.compile(r"condition met: stop[^\n]*\n\s*doAnalyses: Too many iterations without convergence\s*\n"
                         r"\s*tran simulation interrupted")


def reported_error(output):
    """Whether ngspice reported an error; a transient paused by a stop and resumed is none."""
    return re.search(r"^\s*(Error|doAnalyses:(?! pause requested))", STALE_PAUSE.sub("", output), re.M) is not None


class Decks:
    """ngspice runs, at most width at once, each giving its return code, output and errors.

    Decks asked for by the main thread start before those of other threads, so the runs
    that a bench makes beside its critical path never hold that path up in the queue.
    """

    def __init__(self, width):
        self.width = width
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.lock = threading.Lock()
        self.running = set()
        self.workers = []
        self.stopped = False

    def submit(self, folder, deck):
        """Queue a deck and return the future of its run."""
        with self.lock:
            if self.stopped:
                raise BenchError(f"{deck} was not run, because the bench is stopping")
            if not self.workers:
                self.workers = [threading.Thread(target=self.work, daemon=True) for _ in range(self.width)]
                for worker in self.workers:
                    worker.start()
                atexit.register(self.stop)
        run = concurrent.futures.Future()
        later = threading.current_thread() is not threading.main_thread()
        self.queue.put((later, next(self.order), folder, deck, run))
        return run

    def work(self):
        while True:
            *_, folder, deck, run = self.queue.get()
            try:
                result = self.simulate(folder, deck)
            except BaseException as error:  # noqa: BLE001 - handed to the waiting thread
                run.set_exception(error)
            else:
                run.set_result(result)

    def simulate(self, folder, deck):
        with self.lock:
            if self.stopped:
                raise BenchError(f"{deck} was not run, because the bench is stopping")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True)
            self.running.add(process)
        output, errors = process.communicate()
        with self.lock:
            self.running.discard(process)
        return process.returncode, output, errors

    def stop(self):
        """End the running decks and refuse the rest, after a failure."""
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.terminate()


DECKS = Decks(WIDTH)


@contextlib.contextmanager
def beside():
    """Threads for chains of runs beside the main one.

    A failure anywhere stops every deck, so that no ngspice process outlives the bench.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as side:
        try:
            yield side
        except BaseException:
            DECKS.stop()
            raise


def subckts(text):
    """Split a netlist into its subcircuits by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@functools.lru_cache(maxsize=None)
def top_level():
    return (ROOT / "netlist" / "qpll_analog.spice").read_text()


def top_ports():
    header = next(line for line in joined_lines(top_level()) if line.lower().startswith(".subckt qpll_analog"))
    return header.split()[2:]


def top_instances(cells, ground="0", leave=()):
    """Instance lines and wire estimates of qpll_analog for the given cells, at top level.

    Wire estimates are kept on the nets that those instances use, and vss becomes ground.
    Instances named in leave are left out.
    """
    lines = joined_lines(top_level())
    inside = lines[next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt qpll_analog")) + 1:]
    inside = inside[:next(i for i, line in enumerate(inside) if line.lower().startswith(".ends"))]
    kept, nets = [], set()
    for line in inside:
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] in cells and fields[0] not in leave:
            kept.append(line)
            nets.update(fields[1:-1])
    found = {line.split()[-1] for line in kept}
    if found != set(cells):
        raise BenchError(f"qpll_analog has no instance of {', '.join(sorted(set(cells) - found))}")
    wires = [line for line in inside if line.startswith("cw_") and line.split()[1] in nets]
    return "\n".join(" ".join(ground if field == "vss" else field for field in line.split())
                     for line in kept + wires)


def cell_library(netlist_path, stand_ins):
    cells = subckts(Path(netlist_path).read_text())
    behavioural = ROOT / "bench" / "behavioural"
    for cell in stand_ins:
        ties = "\n".join(f"rtie_{net} {net} vss 1meg" for net in RING_BIAS.split())
        text = (behavioural / STAND_INS[cell]).read_text()
        model = subckts(text.replace("@RINGBIAS@", RING_BIAS).replace("@RINGBIASTIES@", ties))
        cells[cell] = model[cell]
    return cells


def library_text(cells, names):
    missing = [cell for cell in names if cell not in cells]
    if missing:
        raise BenchError(f"no netlist for {', '.join(missing)}")
    return "\n".join(cells[cell] for cell in names)


class Bench:
    def __init__(self, header, library, folder, vdd):
        self.header = header
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "cells.spice").write_text(library)
        self.library = library
        self.vdd = vdd
        self.logs = {}

    def deck(self, name, body, analysis, outputs, extra=""):
        wave = self.folder / f"{name}.dat"
        deck = self.folder / f"{name}.spice"
        deck.write_text("\n".join([
            f"* qpll loop bench: {name}",
            f".include {self.header}",
            f".include {STDCELLS}",
            ".include cells.spice",
            extra,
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
            "rusage tranpoints trantime" if analysis.startswith("tran") else "",
            ".endc",
            ".end",
        ]) + "\n")
        if wave.exists():
            wave.unlink()
        return deck, wave

    def run_many(self, jobs, scale="time"):
        """Run decks side by side, one ngspice each, and return their waveforms by name."""
        started = []
        for name, body, analysis, outputs, *extra in jobs:
            deck, wave = self.deck(name, body, analysis, outputs, *extra)
            started.append((name, DECKS.submit(self.folder, deck.name), wave))
        results = {}
        for name, run, wave in started:
            returncode, output, errors = run.result()
            output += errors
            log = self.folder / f"{name}.log"
            log.write_text(output)
            self.logs[name] = output
            if returncode != 0 or not wave.exists():
                raise BenchError(f"ngspice failed on {name}; see {log}")
            # a transient paused by a stop and resumed is no error
            if reported_error(output):
                raise BenchError(f"ngspice reported an error on {name}; see {log}")
            results[name] = measure.read_wrdata(wave, scale)
        return results

    def run(self, name, body, analysis, outputs, extra="", scale="time"):
        return self.run_many([(name, body, analysis, outputs, extra)], scale)[name]

    def run_cost(self, name):
        """Timepoints and transient CPU seconds of a run."""
        log = self.logs[name]
        points = re.search(r"Transient timepoints = (\d+)", log)
        seconds = re.search(r"Transient analysis time = (\S+)", log)
        if not (points and seconds):
            raise BenchError(f"ngspice printed no transient statistics for {name}")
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


def run_setting(corner, folder, cells):
    """Header, run folder, netlist and supply of a run: signoff's, or a hand run's at a corner.

    A hand run reads build/corner and build/netlist, and writes into folder.
    """
    if not corner:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    header = str(ROOT / "build" / "corner" / f"{corner}.spice")
    # absolute, because decks include files by their path from inside the folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist_in.spice"
    netlist.write_text("\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                                 for cell in cells if (ROOT / "build" / "netlist" / f"{cell}.spice").exists()))
    vdd = float(re.search(r"\.param vdd=(\S+)", Path(header).read_text()).group(1))
    # signoff gives its runs the kit's ngspice settings, which move the ring by about 10%
    shutil.copy(Path(PDK_ROOT) / "sky130A/libs.tech/ngspice/spinit", folder / ".spiceinit")
    return header, str(folder), str(netlist), vdd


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


def icp_bits(code):
    """The pump DAC's five code inputs."""
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}


def controller_codes(band, icp, ports):
    """Every controller input of qpll_analog held at its value in lock; cp_en is driven apart."""
    values = {"en_bias": 1, "en_vco": 1, **band_bits(band),
              **{f"swallow{bit}": (SWALLOW >> bit) & 1 for bit in range(3)},
              **icp_bits(icp)}
    inputs = [port for port in ports if port not in
              ("ref_in", "cp_en", "ref_clk", "fb_clk", "iq_late", "clk_i", "clk_q", "vdd", "vss")]
    return {port: values.get(port, 0) for port in inputs}


def replica_seed(path):
    """Starting guesses for the replica's loops, which also admit a false DC solution."""
    return (f".nodeset v({path}xrep.rep_rail)=1.3 v({path}xrep.rep_out)=0.8 "
            f"v({path}vtail)=0.7 v({path}vhead)=1.45")


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def clock_source(name, edges, stop, vdd, width=10e-9, edge=100e-12):
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)]
    points.append((stop, 0.0))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({text})"


# ring, divider, filter and pump measurements

RING_CELLS = ["bias_gen", "replica_bias", "ring_core", "cml_to_cmos", "prescaler"]


# the ring still slows by about 0.03% from this window to 15-35 ns, as its bias settles
RING_RUN = "tran 10p 25n 0 10p"
RING_WINDOW = (15e-9, 25e-9)


def ring_body(band, vctrl):
    """Free-running ring with its replica, both buffers and their prescaler loads, vctrl held."""
    codes = {port: 0 for port in controller_codes(band, 0, top_ports())}
    codes.update({"en_bias": 1, "en_vco": 1, **band_bits(band)})
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers({**codes, "mc": 0}),
        f"vctl ctl 0 {vctrl:.4f}",
        "rctl ctl vctrl 1k",
        top_instances(RING_CELLS),
        "rcp vdd ib_cp 60k",
        "cload_i clk_i 0 200f",
        "cload_q clk_q 0 200f",
        # the ring's rail is held for the operating point, because a seed alone still left it
        # at 6.8 V on band 7 at 0.45 V, ff_cold, and q is held too, because the ring of five
        # times the width otherwise found q_p at 6.2 V on band 19 at 0.45 V, ss_hot
        ".ic v(i_p)=1.1 v(i_n)=0.9 v(q_p)=0.9 v(q_n)=1.1 v(xring.rail)=1.3",
        replica_seed(""),
    ])


def ring_job(band, vctrl, tag, outputs=("v(clk_i)",), analysis=RING_RUN):
    """The ring deck as a job of run_many."""
    return f"ring_{tag}", ring_body(band, vctrl), analysis, list(outputs)


def ring_run_frequency(data, vdd, window=RING_WINDOW):
    """Mean frequency of clk_i's rising edges within the window."""
    edges = measure.crossings(data["time"], data["v(clk_i)"], vdd / 2, "rise")
    return measure.mean_frequency(edges, *window)


def ring_frequencies(bench, requests):
    """Ring frequency by (band, vctrl) for (band, vctrl, tag) requests, run side by side."""
    runs = bench.run_many([ring_job(band, level, tag) for band, level, tag in requests])
    return {(band, level): ring_run_frequency(runs[f"ring_{tag}"], bench.vdd) for band, level, tag in requests}


def ring_frequency(bench, band, vctrl, tag):
    return ring_frequencies(bench, [(band, vctrl, tag)])[band, vctrl]


def band_searches(bench, vmid, targets, found=None):
    """Successive approximation on the band code at vmid for several targets in lockstep, as the controller runs it.

    Each step runs the trial bands of every target together, so the runs and decisions
    are those of one search after another. found holds ring frequencies at vmid by band,
    and gains the ones these searches measure. Returns the band code of every target.
    """
    found = {} if found is None else found

    def measure_bands(bands):
        missing = sorted(set(bands) - set(found))
        measured = ring_frequencies(bench, [(band, vmid, f"b{band}") for band in missing])
        found.update({band: frequency for (band, _), frequency in measured.items()})

    codes = {target: 0 for target in targets}
    for bit in range(4, -1, -1):
        trials = {target: code | (1 << bit) for target, code in codes.items()}
        measure_bands(trials.values())
        codes = {target: trial if found[trial] <= target else codes[target] for target, trial in trials.items()}
    measure_bands([*codes.values(), *(code + 1 for code in codes.values() if code < 31)])
    for target, code in codes.items():
        if code < 31 and abs(found[code + 1] - target) < abs(found[code] - target):
            codes[target] = code + 1
    return codes


def band_search(bench, vmid, target=TARGET, found=None):
    """The band code at vmid for one target and its frequency there."""
    found = {} if found is None else found
    code = band_searches(bench, vmid, [target], found)[target]
    return code, found[code]


# the band that each corner's search reached in the CI run at commit 7d68357; only the first
# band of a walk, so a ring that has moved since costs runs, never another code
WALK_START = {"tt": 4, "ss_hot": 9, "ff_cold": 2}


def run_corner(corner):
    """The corner of a run: the hand run's, or the one signoff set."""
    name = corner or os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise BenchError("no corner given and no SIGNOFF_CORNER set")
    return name


def band_walk(bench, vmid, target, start):
    """The code of band_search, walked one band at a time from a start band.

    The successive approximation keeps the highest band whose ring runs at or below the
    target (band 0 if none does) and then the nearer of that band and the one above. While
    the frequency rises with the band code, as the ring bench shows at every corner, a walk
    from any start reaches the same two bands; from the right start it runs two bands in
    place of five or six. A band that runs slower than the one below it fails the walk.
    Returns the code and its frequency at vmid.
    """
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = ring_frequency(bench, band, vmid, f"b{band}")
            measured = sorted(found)
            if any(found[high] <= found[low] for low, high in zip(measured, measured[1:]) if high == low + 1):
                raise BenchError(f"band {band} breaks the rise of frequency with band code at vmid: "
                                 + ", ".join(f"{b}: {found[b] / 1e6:.1f}" for b in measured) + " MHz")
        return found[band]

    code = min(max(start, 0), 31)
    if frequency(code) <= target:
        while code < 31 and frequency(code + 1) <= target:
            code += 1
    else:
        while code > 0 and frequency(code - 1) > target:
            code -= 1
        code = max(code - 1, 0)
    if code < 31 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code, found[code]


def ring_table(bench, band, levels, f_mid, known=None):
    """The band's frequency over the vctrl window, at the three preset levels and RING_POINTS.

    known gives frequencies already measured in this band, by vctrl.
    """
    vmid = levels[0]
    known = {vmid: f_mid, **(known or {})}
    points = sorted([*levels, *RING_POINTS])
    missing = [(band, v, f"f{v:.3f}") for v in points if v not in known]
    known.update({v: f for (_, v), f in ring_frequencies(bench, missing).items()})
    freq = [known[v] for v in points]
    if np.any(np.diff(freq) <= 0):
        raise BenchError(f"band {band} does not rise with vctrl: "
                         + ", ".join(f"{f / 1e6:.1f}" for f in freq) + " MHz")
    return np.array(points), np.array(freq)


def bias_levels(bench):
    """vmid, vlo and vhi of bias_gen, loaded by the filter's preset inputs only."""
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers({"en_bias": 1}),
        top_instances(["bias_gen"]),
        "rcp vdd ib_cp 60k",
        "rrep vdd ib_rep 60k",
    ])
    data = bench.run("bias", body, "tran 1n 400n", ["v(vmid)", "v(vlo)", "v(vhi)"])
    levels = tuple(float(data[f"v({net})"][-1]) for net in ("vmid", "vlo", "vhi"))
    if not levels[1] < levels[0] < levels[2]:
        raise BenchError("bias_gen's vlo, vmid and vhi are out of order: " + ", ".join(f"{v:.3f}" for v in levels))
    return levels


def gain_rule(f_low, f_high, output=TARGET):
    """Pump code from the controller's counts at vlo and vhi, as rtl/qpll_ctrl.sv sets it.

    output is N x FREF, the ring frequency at which the divider gives one count per reference cycle.
    """
    text = RTL.read_text()
    target = re.search(r"parameter\s+int\s+GAIN_TARGET\s*=\s*(\d+)", text)
    window = re.search(r"localparam\s+int\s+GAIN_WINDOW_CYCLES\s*=\s*(\d+)", text)
    if not (target and window):
        raise BenchError(f"no GAIN_TARGET or GAIN_WINDOW_CYCLES in {RTL}")
    cycles = int(window.group(1))
    counts = [round(cycles * f / output) for f in (f_low, f_high)]
    difference = counts[1] - counts[0]
    if difference <= 0:
        return 31, difference
    return sum(1 for k in range(6, 37) if 2 * int(target.group(1)) >= (2 * k - 1) * difference), difference


def divider_delay(bench, f_ring):
    """Delay of the transistor divider from cp_en rising to its first edge, less N input periods.

    The clock runs for eight periods before cp_en rises, so the held counter reaches its
    start state from whatever state the operating point left it in.
    """
    period = 1 / f_ring
    start = 1e-9 + 8 * period
    stop = start + 2 * N * period + 4e-9
    codes = {f"swallow{bit}": (SWALLOW >> bit) & 1 for bit in range(3)}
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers({**codes, "ref_clk": 0}),
        f"vclk clk_src 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
        "xclk clk_src 0 0 vstim vstim clk_b sky130_fd_sc_hd__inv_4",
        "xclk2 clk_b 0 0 vstim vstim clk_i sky130_fd_sc_hd__inv_4",
        f"vcpen set_cp_en 0 pwl(0 {{vdd}} {start:.4e} {{vdd}} {start + 50e-12:.4e} 0)",
        "xinv_cp_en set_cp_en 0 0 vstim vstim cp_en sky130_fd_sc_hd__inv_1",
        top_instances(["prescaler", "program_counter"], leave=["xpre_dummy"]),
        "cload_i clk_i 0 200f",
    ])
    data = bench.run("divider", body, f"tran 10p {stop:.4e} 0 10p", ["v(cp_en)", "v(clk_i)", "v(fb_clk)"])
    t = data["time"]
    enable = measure.crossings(t, data["v(cp_en)"], bench.vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb_clk)"], bench.vdd / 2, "rise")
    clock = measure.crossings(t, data["v(clk_i)"], bench.vdd / 2, "rise")
    if len(enable) != 1 or len(fb) < 2:
        raise BenchError(f"the divider gave {len(fb)} feedback edges after cp_en, two are needed")
    counts = measure.counts_between(clock, fb[:2])
    if counts[0] != N:
        raise BenchError(f"the divider counted {counts[0]} input edges, not {N}")
    return float(fb[0] - enable[0] - N * period)


def filter_values(bench):
    """R, C1 and C2 of the loop filter, fitted to its impedance from 10 kHz to 1 GHz."""
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        top_instances(["bias_gen", "loop_filter"]),
        code_drivers({port: 1 if port == "en_bias" else 0 for port in top_ports()
                      if port.startswith("lf_preset") or port == "en_bias"}),
        "rcp vdd ib_cp 60k",
        "rrep vdd ib_rep 60k",
        "iin 0 vctrl dc 0 ac 1",
        "rdc vctrl 0 1e12",
    ])
    data = bench.run("filter", body, "ac dec 20 10k 1g", ["vr(vctrl)", "vi(vctrl)"], scale="frequency")
    f = data["frequency"]
    z = data["vr(vctrl)"] + 1j * data["vi(vctrl)"]
    s = 2j * np.pi * f
    # C1 + C2 from the lowest frequency, C2 from the highest, then R from z = (1 + s R C1) / (s (C + s R C1 C2))
    total = -1 / (2 * np.pi * f[0] * z[0].imag)
    c2 = -1 / (2 * np.pi * f[-1] * z[-1].imag)
    c1 = total - c2
    middle = (f > 1e5) & (f < 1e8)
    r = float(np.median(((1 - z * s * total) / (c1 * s * (z * s * c2 - 1)))[middle].real))
    product = r * c1 * c2
    model = (1 + s * r * c1) / (s * (total + s * product))
    if not (r > 0 and c1 > 0 and c2 > 0) or np.max(np.abs(model / z - 1)) > 0.05:
        raise BenchError("the loop filter's impedance does not fit R in series with C1, C2 across both")
    return r, c1, c2


def pump_figures(bench, vctrl, icp, skew=300e-12, name="pump"):
    """Pump gain each way, its offset and the PFD reset pulse, with vctrl held.

    The reference reaches the PFD through ref_buffer and the feedback through the same
    two kit inverters as in the settling run, at three feedback skews. The charge per
    cycle against the skew measured at the PFD's inputs gives each gain, and the skew at
    which it crosses zero is the offset that the loop settles to.
    """
    cycles = 8
    skews = [0.0, skew, -skew]
    stop = (len(skews) * cycles + 0.5) * PERIOD
    ref_edges = [k * PERIOD + 2e-9 for k in range(len(skews) * cycles)]
    # the receiver is slower than the two inverters, so the feedback source starts later
    fb_edges = [edge + 0.2e-9 + skews[k // cycles] for k, edge in enumerate(ref_edges)]
    codes = {port: value for port, value in controller_codes(0, icp, top_ports()).items()
             if port.startswith(("icp", "lf_preset")) or port == "en_bias"}
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers({**codes, "cp_en": 1}),
        reference(ref_edges),
        "rref ref_src ref_in 50",
        "cpad ref_in 0 200f",
        clock_source("fb", fb_edges, stop, bench.vdd),
        "xifb fb_src 0 0 vstim vstim fb_b sky130_fd_sc_hd__inv_1",
        "xifb2 fb_b 0 0 vstim vstim fb_clk sky130_fd_sc_hd__inv_2",
        top_instances(["bias_gen", "ref_buffer", "pfd", "charge_pump", *PFD_GATES]),
        "rrep vdd ib_rep 60k",
        f"vhold vctrl 0 {vctrl:.4f}",
    ])
    data = bench.run(name, body, f"tran 10p {stop:.4e} 0 50p", ["i(vhold)", "v(up)", "v(ref_clk)", "v(fb_clk)"],
                     CHARGE_OPTION)
    t, into = data["time"], data["i(vhold)"]
    ref = measure.crossings(t, data["v(ref_clk)"], bench.vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb_clk)"], bench.vdd / 2, "rise")
    if len(ref) != len(ref_edges) or len(fb) != len(fb_edges):
        raise BenchError("the pump run lost a reference or feedback edge")

    # charge per cycle and skew at the pfd over the last five cycles of each skew
    charge, measured = [], []
    for index in range(len(skews)):
        end = (index + 1) * cycles
        charge.append(PERIOD * measure.average_power(t, into, 1.0, ref[end - 5] - 1e-9, ref[end - 1] + PERIOD - 1e-9))
        measured.append(float(np.mean(fb[end - 5:end] - ref[end - 5:end])))
    up = (charge[1] - charge[0]) / (measured[1] - measured[0])
    down = (charge[0] - charge[2]) / (measured[0] - measured[2])
    offset = measured[0] - charge[0] / (up if charge[0] < 0 else down)

    rises = measure.crossings(t, data["v(up)"], bench.vdd / 2, "rise")
    falls = measure.crossings(t, data["v(up)"], bench.vdd / 2, "fall")
    widths = [fall - rise for rise in rises[(rises > 2 * PERIOD) & (rises < cycles * PERIOD)]
              for fall in falls[falls > rise][:1]]
    if not widths:
        raise BenchError("the pfd gave no up pulse near zero skew")
    return up, down, offset, float(np.median(widths))


# settling run: transistor pfd, pump, filter, bias and reference buffer around a
# behavioural ring and divider fitted at this corner

def oscillator_divider(table, delay, vdd):
    """Ring and divider as a count of feedback cycles, which runs while cp_en is high.

    The first feedback edge rises N ring periods plus the divider's delay after cp_en, the
    next ones a whole count apart, and two kit inverters give them a real edge.
    """
    vctrl, freq = table
    pairs = ", ".join(f"{v:.5f}, {f / N:.6e}" for v, f in zip(vctrl, freq))
    share = 1 + delay * FREF
    return "\n".join([
        ".subckt oscillator_divider vctrl cp_en fb_clk vdd vss",
        f"bcount vss count i = 1e-12*(v(cp_en, vss) > {vdd / 2:.4f} ? 1 : 0)"
        f"*pwl(min(max(v(vctrl, vss), {vctrl[0]:.5f}), {vctrl[-1]:.5f}), {pairs})",
        "ccount count vss 1p",
        "rcount count vss 1e15",
        f"bfb fb_raw vss v = v(vdd, vss)*0.5*(1 + sin(6.283185307*(v(count, vss) - {share:.6f})))"
        f"*(v(count, vss) > {share - 0.25:.6f} ? 1 : 0)",
        "xfb1 fb_raw vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_1",
        "xfb2 fb_b vss vss vdd vdd fb_clk sky130_fd_sc_hd__inv_2",
        ".ends oscillator_divider",
    ])


def reference(edges, vdd_text="{vdd}"):
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + 0.2e-9:.6e} {vdd_text}",
                   f"{start + 0.5 * PERIOD:.6e} {vdd_text}", f"{start + 0.5 * PERIOD + 0.2e-9:.6e} 0"]
    return f"vref ref_src 0 pwl({' '.join(points)})"


def step_edges(cycles):
    """Reference edges with the step after STEP_CYCLE and cycles more after it.

    The reference waits one period, so the divider sits in its start state before cp_en rises.
    """
    return [(k + 1) * PERIOD + 2e-9 + (STEP if k > STEP_CYCLE else 0.0) for k in range(STEP_CYCLE + cycles + 1)]


def drive(setting, edges, en_time):
    """Supplies, held controller codes, cp_en rising at en_time, and the reference into ref_in."""
    return [
        "vsup vdd 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(controller_codes(*setting, top_ports())),
        f"vcpen set_cp_en 0 pwl(0 {{vdd}} {en_time:.4e} {{vdd}} {en_time + 50e-12:.4e} 0)",
        "xinv_cp_en set_cp_en 0 0 vstim vstim cp_en sky130_fd_sc_hd__inv_1",
        reference(edges),
        "rref ref_src ref_in 50",
        "cpad ref_in 0 200f",
    ]


def settle_deck(setting, vpreset, table, delay, cycles, vdd):
    """Deck body, stop time and cp_en time of a settling run with the step after STEP_CYCLE."""
    edges = step_edges(cycles + 1)
    stop = edges[-1] + 0.5 * PERIOD
    en_time = edges[0] + 0.4e-9
    body = "\n".join([
        *drive(setting, edges, en_time),
        top_instances(SETTLE_CELLS),
        "rrep vdd ib_rep 60k",
        "xosc vctrl cp_en fb_clk vdd 0 oscillator_divider",
        f".ic v(vctrl)={vpreset:.4f} v(xlf.mid)={vpreset:.4f} v(xosc.count)=0",
    ])
    return body, stop, en_time, edges


def settling_run(bench, setting, vpreset, table, delay, ceiling=SETTLE_CEILING, tag=""):
    """Settling runs of growing length until the lock rule holds; fails past the cap."""
    for cycles in SETTLE_CYCLES:
        body, stop, en_time, edges = settle_deck(setting, vpreset, table, delay, cycles, bench.vdd)
        data = bench.run(f"settle_{cycles}{tag}", body, f"tran 10p {stop:.4e} 0 {ceiling:.3e}",
                         ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xlf.mid)", "v(xosc.count)"],
                         oscillator_divider(table, delay, bench.vdd) + "\n" + CHARGE_OPTION)
        if abs(data["v(vctrl)"][0] - vpreset) > 0.02 or abs(data["v(xlf.mid)"][0] - vpreset) > 0.02:
            raise BenchError(f"the settling run starts away from its preset {vpreset:.3f} V")
        closed = data["time"] >= en_time
        data = {name: values[closed] for name, values in data.items()}
        cycle_times, errors = measure.pfd_trace(data, FREF, bench.vdd)
        step_time = edges[STEP_CYCLE + 1] - 0.5 * PERIOD
        first = int(np.flatnonzero(cycle_times > step_time)[0])

        # ring frequency over the ten cycles that end at each edge, from the divider's count
        count = np.interp(cycle_times, data["time"], data["v(xosc.count)"]) * N
        window = measure.LOCK_WINDOW
        ring = np.empty(len(errors))
        ring[window:] = (count[window:] - count[:-window]) / (cycle_times[window:] - cycle_times[:-window])
        ring[:window] = ring[window]
        settled, detail = measure.first_lock(errors, first, ring, TARGET)
        if settled is not None:
            (bench.folder / "settle_plot.txt").write_text(
                f"settle_{cycles}.dat {step_time:.6e} --start {en_time:.6e}\n")
            last = first + settled - 1
            phase_error = float(np.mean(errors[last - measure.LOCK_WINDOW + 1:last + 1]))
            state = (float(np.interp(cycle_times[last], data["time"], data["v(vctrl)"])),
                     float(np.interp(cycle_times[last], data["time"], data["v(xlf.mid)"])))
            return {"locked": 1, "cycles": settled, "phase_error": phase_error, "state": state,
                    "errors": errors, "first": first, "run": f"settle_{cycles}{tag}"}
    return {"locked": 0, "cycles": SETTLE_CYCLES[-1], "detail": detail, "errors": errors, "first": first,
            "run": f"settle_{cycles}{tag}"}


def delay_and_settle(bench, setting, vpreset, table):
    """The divider's delay, then the settling run that uses it."""
    delay = divider_delay(bench, TARGET)
    return settling_run(bench, setting, vpreset, table, delay), delay


# short runs: qpll_analog whole on transistors from the lock point

# the settling run must end this close to the short runs' preset, in vctrl and on the C1 node
PRESET_TOLERANCE = 1e-3

def whole_deck(setting, state, edges, en_time):
    """qpll_analog driven by the reference edges given, from vctrl and the C1 node preset."""
    nets = ["0" if port == "vss" else port for port in top_ports()]
    return "\n".join([
        *drive(setting, edges, en_time),
        "xqpll " + " ".join(nets) + " qpll_analog",
        "cload_i clk_i 0 200f",
        "cload_q clk_q 0 200f",
        "riq iq_late 0 1meg",
        f".ic v(xqpll.vctrl)={state[0]:.4f} v({FILTER_NODE})={state[1]:.4f} v(xqpll.i_p)=1.1 v(xqpll.i_n)=0.9"
        " v(xqpll.q_p)=0.9 v(xqpll.q_n)=1.1",
        replica_seed("xqpll."),
    ])


def check_preset(data, state, name):
    for vector, level in (("v(xqpll.vctrl)", state[0]), (f"v({FILTER_NODE})", state[1])):
        if abs(data[vector][0] - level) > 0.02:
            raise BenchError(f"{name} starts with {vector} at {data[vector][0]:.3f} V, not {level:.3f} V")


def preset_distance(settled, preset):
    """Largest difference between the settled (vctrl, C1 node) and the preset the short runs start from."""
    return max(abs(a - b) for a, b in zip(settled, preset))


def short_runs(bench, setting, state):
    """Five reference cycles each way from one preset, after an edge aligned to the divider's.

    A first run finds the divider's first edge after cp_en; the two runs then place the
    next reference edge on it, so they start in lock, and step the five edges after it.
    Returns cp_en's time and each run's waveforms.
    """
    edge0 = SHORT_START
    en_time = edge0 + 0.4e-9
    outputs = ["v(ref_clk)", "v(fb_clk)", "v(cp_en)", "v(xqpll.vctrl)", f"v({FILTER_NODE})"]
    data = bench.run("align", whole_deck(setting, state, [edge0], en_time),
                     f"tran 25p {edge0 + 1.25 * PERIOD:.4e} 0 25p", outputs)
    check_preset(data, state, "the aligning run")
    t = data["time"]
    enable = measure.crossings(t, data["v(cp_en)"], bench.vdd / 2, "rise")[0]
    feedback = measure.crossings(t, data["v(fb_clk)"], bench.vdd / 2, "rise")
    feedback = feedback[feedback > enable]
    if len(feedback) == 0:
        raise BenchError("the divider gave no edge within 1.25 reference periods of cp_en")
    buffer_delay = measure.crossings(t, data["v(ref_clk)"], bench.vdd / 2, "rise")[0] - edge0
    aligned = float(feedback[0] - buffer_delay)

    jobs = []
    for sign, name in ((1, "short_plus"), (-1, "short_minus")):
        edges = [edge0, aligned] + [aligned + k * PERIOD + sign * SHORT_STEP for k in range(1, SHORT_CYCLES + 1)]
        stop = edges[-1] + 0.5 * PERIOD + 1e-9
        jobs.append((name, whole_deck(setting, state, edges, en_time), f"tran 25p {stop:.4e} 0 25p",
                     outputs + ["v(clk_i)", "i(vsup)"]))
    results = bench.run_many(jobs)
    for name, data in results.items():
        check_preset(data, state, name)
    return en_time, results


def judge_short(data, en_time, reset, vdd):
    """Count, correction sign and power of one short run."""
    closed = data["time"] >= en_time
    data = {name: values[closed] for name, values in data.items()}
    t = data["time"]
    cycle_times, errors = measure.pfd_trace(data, FREF, vdd)
    if len(errors) != SHORT_CYCLES + 1:
        raise BenchError(f"the short run compared {len(errors)} reference edges, not {SHORT_CYCLES + 1}")

    feedback = measure.crossings(t, data["v(fb_clk)"], vdd / 2, "rise")
    counts = measure.counts_between(measure.crossings(t, data["v(clk_i)"], vdd / 2, "rise"), feedback)
    steps = measure.pump_steps(t, data["v(xqpll.vctrl)"], cycle_times[1:], errors[1:], reset)
    judged = np.abs(errors[1:]) >= SIGN_SHARE * SHORT_STEP
    right = np.sign(steps[judged]) == np.sign(errors[1:][judged])
    power = measure.average_power(t, -data["i(vsup)"], vdd, cycle_times[1], cycle_times[-1])
    return {
        "errors": errors,
        "count_ok": int(np.all(counts == N)),
        "counts": counts,
        "sign_ok": int(judged.sum() >= SIGN_LEAST and bool(np.all(right))),
        "judged": int(judged.sum()),
        "power": power,
    }


# model against the transistor runs

def pump_unit(pump, code):
    """The pump's current per DAC step, from its mean gain measured at code."""
    return 0.5 * (pump[0] + pump[1]) / (loop_model.DAC_BASE + code)


def model_params(vdd, levels, table, setting, pump, filter_rc, delay):
    up, down, offset, reset = pump
    icp = 0.5 * (up + down)
    band, code = setting
    ring = loop_model.Ring(table[0], {band: table[1]})
    params = loop_model.Params(
        fref=FREF, vdd=vdd, vmid=levels[0], vlo=levels[1], vhi=levels[2], ring=ring,
        icp_unit=pump_unit(pump, code), up_ratio=up / icp, down_ratio=down / icp,
        pump_low=WINDOW[0], pump_high=WINDOW[1], offset=0.0, reset=reset,
        r=filter_rc[0], c1=filter_rc[1], c2=filter_rc[2], divider_delay=delay)
    # the measured offset holds the mismatch over the reset pulse, which the model adds itself
    ratio_up, ratio_down = params.up_ratio, params.down_ratio
    mismatch = reset * (ratio_down - ratio_up) / (ratio_up if ratio_down > ratio_up else ratio_down)
    params.offset = offset - mismatch
    return params


def model_run(params, setting, state, delay, steps):
    """Model errors of the reference edges after the re-phasing one; steps[k] moves edge k + 1."""
    params.divider_delay = delay
    loop = loop_model.Loop(params, N, *setting)
    loop.preset = None
    loop.vctrl, loop.vc1 = state
    loop.rephase()
    loop.closed = True
    for step in steps:
        loop.step = step
        loop.advance()
    return np.array(loop.errors)


def settle_model_error(params, setting, settle, vpreset):
    """Largest model-settling difference over the 80 cycles after the step, as a share of it."""
    errors, first = settle["errors"], settle["first"]
    delay = errors[0] + PERIOD - N / params.ring.frequency(setting[0], vpreset)
    cycles = first + measure.RUN_CYCLES + 1
    steps = [STEP if k >= STEP_CYCLE else 0.0 for k in range(cycles)]
    model = model_run(params, setting, (vpreset, vpreset), delay, steps)
    span = slice(first, first + measure.RUN_CYCLES)
    return float(np.max(np.abs(model[span] - errors[span])) / STEP)


def short_model_error(params, setting, state, short):
    """Largest difference of the half-difference responses to the two steps, as a share of the step."""
    delay = PERIOD - N / params.ring.frequency(setting[0], state[0])
    half = {}
    for sign in (1, -1):
        steps = [0.0] + [sign * SHORT_STEP] * (SHORT_CYCLES + 1)
        half[sign] = model_run(params, setting, state, delay, steps)[1:SHORT_CYCLES + 1]
    model = 0.5 * (half[1] - half[-1])
    transistors = 0.5 * (short["short_plus"]["errors"][1:] - short["short_minus"]["errors"][1:])
    return float(np.max(np.abs(model - transistors)) / SHORT_STEP), model, transistors


# whole-transistor settle, kept as a make target

def whole_settle(bench, setting, vlock, cycles=82):
    edges = step_edges(cycles)
    stop = (STEP_CYCLE + cycles + 2) * PERIOD
    step_time = (STEP_CYCLE + 1.5) * PERIOD
    en_time = edges[0] + 0.4e-9
    outputs = ["v(ref_clk)", "v(fb_clk)", "v(clk_i)", "v(xqpll.vctrl)", f"v({FILTER_NODE})", "i(vsup)"]
    data = bench.run("loop", whole_deck(setting, (vlock, vlock), edges, en_time), f"tran 25p {stop:.4e} 0 25p", outputs)
    check_preset(data, (vlock, vlock), "the whole-transistor settle")
    (bench.folder / "step_time.txt").write_text(f"{step_time:.6e}\n")
    (bench.folder / "closed_time.txt").write_text(f"{en_time:.6e}\n")
    closed = data["time"] >= en_time
    data = {name: values[closed] for name, values in data.items()}
    return measure.analyse_loop(data, step_time, N, FREF, bench.vdd, supply="i(vsup)")


def settle_ceilings(bench, setting, vlock, table, ceilings):
    """The settling run at each step ceiling, side by side, with its phase error and cost."""
    delay = divider_delay(bench, TARGET)
    with beside() as side:
        runs = {ceiling: side.submit(settling_run, bench, setting, vlock, table, delay, ceiling,
                                     f"_c{ceiling * 1e12:g}") for ceiling in ceilings}
        results = {ceiling: run.result() for ceiling, run in runs.items()}
    for ceiling, settle in results.items():
        tag = f"c{ceiling * 1e12:g}".replace(".", "p")
        print(f"{tag}_settle_locked = {settle['locked']}")
        print(f"{tag}_settle_cycles = {settle['cycles']}")
        if settle["locked"]:
            print(f"{tag}_phase_error_ps = {settle['phase_error'] * 1e12:.2f}")
            print(f"{tag}_settle_vctrl = {settle['state'][0]:.5f}")
        points, seconds = bench.run_cost(settle["run"])
        print(f"{tag}_timepoints = {points}")
        print(f"{tag}_seconds = {seconds:.1f}")


def print_cost(bench, run, prefix):
    """Devices and timepoints of a whole-transistor run, its cost per device-step, and the bench's CPU time."""
    points, seconds = bench.run_cost(run)
    devices = device_count(bench.library + Path(STDCELLS).read_text(), "qpll_analog")
    print(f"{prefix}_devices = {devices}")
    print(f"{prefix}_timepoints = {points}")
    print(f"device_step_us = {seconds / (devices * points) * 1e6:.4f}")
    print(f"cpu_minutes = {resource_cpu() / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder when run by hand")
    parser.add_argument("--stand-in", default="", help="cells replaced by behavioural models, or 'all'")
    parser.add_argument("--whole", action="store_true", help="run the whole-transistor settle instead")
    parser.add_argument("--settle-ceilings", help="run the settling run alone at these step ceilings in ps, "
                        "side by side, instead of the bench")
    args = parser.parse_args()

    kind = "settle" if args.whole else "loop"
    header, folder, netlist, vdd = run_setting(args.corner, args.dir or ROOT / "build" / kind / str(args.corner), CELLS)
    stand_ins = CELLS if args.stand_in == "all" else [c for c in args.stand_in.split(",") if c]

    cells = cell_library(netlist, stand_ins)
    bench = Bench(header, library_text(cells, CELLS) + "\n" + top_level(), folder, vdd)
    levels = bias_levels(bench)
    vmid, vlo, vhi = levels
    band, f_mid = band_walk(bench, vmid, TARGET, WALK_START[run_corner(args.corner)])
    table = ring_table(bench, band, levels, f_mid)
    vlock = float(np.interp(TARGET, table[1], table[0]))
    f_low, f_high = np.interp([vlo, vhi], *table)
    kvco = (f_high - f_low) / (vhi - vlo)
    icp, difference = gain_rule(f_low, f_high)
    setting = (band, icp)
    print(f"vmid = {vmid:.4f}")
    print(f"vlo = {vlo:.4f}")
    print(f"vhi = {vhi:.4f}")
    print(f"band = {band}")
    print(f"ring_vmid_mhz = {f_mid / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"gain_count_difference = {difference}")
    print(f"icp_code = {icp}")
    print(f"vctrl_preset = {vlock:.4f}")

    if args.whole:
        result = whole_settle(bench, setting, vlock)
        print(f"whole_locked = {result['locked']}")
        print(f"whole_phase_error_ps = {result['phase_error_ps']:.2f}")
        print(f"whole_drift_ps = {result['drift_ps']:.2f}")
        print(f"whole_power_mw = {result['power_mw']:.3f}")
        print(f"whole_ring_mhz = {result['ring_mhz']:.3f}")
        print_cost(bench, "loop", "whole")
        return

    if args.settle_ceilings:
        settle_ceilings(bench, setting, vlock, table, [float(c) * 1e-12 for c in args.settle_ceilings.split(",")])
        return

    # the short runs start from the lock point of the measured band, which the settling run
    # reached within 0.1 mV at every corner, so they run beside it on the critical path; the
    # settled state is compared with that preset below, and the bench fails if they part
    state = (vlock, vlock)
    with beside() as side:
        filter_run = side.submit(filter_values, bench)
        pump_run = side.submit(pump_figures, bench, vlock, icp)
        settle_run = side.submit(delay_and_settle, bench, setting, vlock, table)
        en_time, short_data = short_runs(bench, setting, state)
        filter_rc = filter_run.result()
        pump = pump_run.result()
        settle, delay = settle_run.result()
    print(f"filter_r_kohm = {filter_rc[0] / 1e3:.2f}")
    print(f"filter_c1_pf = {filter_rc[1] * 1e12:.2f}")
    print(f"filter_c2_pf = {filter_rc[2] * 1e12:.3f}")
    print(f"icp_up_ua = {pump[0] * 1e6:.2f}")
    print(f"icp_down_ua = {pump[1] * 1e6:.2f}")
    print(f"pump_offset_ps = {pump[2] * 1e12:.2f}")
    print(f"pfd_reset_ps = {pump[3] * 1e12:.1f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")

    print(f"settle_locked = {settle['locked']}")
    print(f"settle_cycles = {settle['cycles']}")
    if not settle["locked"]:
        detail = settle["detail"]
        print(f"loop bench: the settling run did not lock within {SETTLE_CYCLES[-1]} cycles after the step "
              f"(drift {detail['drift_ps']:.2f} ps, worst {detail['worst_error_ps']:.1f} ps, "
              f"frequency {detail['frequency_error_pct']:+.4f}%)", file=sys.stderr)
    else:
        print(f"settle_phase_error_ps = {settle['phase_error'] * 1e12:.2f}")
        print(f"settle_vctrl = {settle['state'][0]:.4f}")
        print(f"settle_vc1 = {settle['state'][1]:.4f}")
        apart = preset_distance(settle["state"], state)
        print(f"settle_preset_distance_mv = {apart * 1e3:.3f}")

    short = {name: judge_short(data, en_time, pump[3], vdd) for name, data in short_data.items()}
    for name, run in short.items():
        print(f"{name}_count_ok = {run['count_ok']}")
        print(f"{name}_sign_ok = {run['sign_ok']}")
        print(f"{name}_sign_cycles = {run['judged']}")
        print(f"{name}_power_mw = {run['power'] * 1e3:.3f}")
    locked = settle["locked"] and all(run["count_ok"] and run["sign_ok"] for run in short.values())
    print(f"locked = {int(locked)}")
    if settle["locked"]:
        print(f"phase_error_ps = {settle['phase_error'] * 1e12:.2f}")
    print(f"power_mw = {np.mean([run['power'] for run in short.values()]) * 1e3:.3f}")

    params = model_params(vdd, levels, table, setting, pump, filter_rc, delay)
    short_error, model_half, transistor_half = short_model_error(params, setting, state, short)
    print(f"model_error_short_pct = {short_error * 100:.2f}")
    (bench.folder / "half_difference.txt").write_text(
        "cycle model_ps transistors_ps\n" + "\n".join(
            f"{k + 1} {m * 1e12:.2f} {t * 1e12:.2f}" for k, (m, t) in enumerate(zip(model_half, transistor_half))) + "\n")
    if settle["locked"]:
        settle_error = settle_model_error(params, setting, settle, vlock)
        print(f"model_error_settle_pct = {settle_error * 100:.2f}")
        print(f"model_error_pct = {max(settle_error, short_error) * 100:.2f}")

    print_cost(bench, "short_plus", "short")
    if settle["locked"] and apart > PRESET_TOLERANCE:
        raise BenchError(f"the settling run ended {apart * 1e3:.2f} mV from the preset {vlock:.4f} V that the "
                         f"short runs start from, more than {PRESET_TOLERANCE * 1e3:.0f} mV, so they judge a state "
                         "that the loop does not reach")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
