"""Duty cycle of both output buffers driven by the ring on transistors.

Runs as a signoff command bench, or by hand with --corner (and --seed for one
mismatch sample), taking the header from build/corner and the cells from build/netlist.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from loop import WALK_START, replica_seed  # noqa: E402

PDK_ROOT = os.environ["PDK_ROOT"]
STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["bias_gen", "ring_core", "replica_bias", "cml_to_cmos", "prescaler", "iq_detector"]

TARGET = 800e6
RING_BIAS = "vtail vsteer vhead vmid"
RING_NETS = ["i_p", "i_n", "q_p", "q_n", "vtail", "vsteer", "vhead", "vmid", "ib_rep", "vctrl"]
CLOCK_NETS = ["clk_i", "clk_q"]
LOAD = "200f"

# one mismatch sample's buffers needed 14 ns to recover from the ring's start-up kick
SEARCH_FROM = 12e-9
# a trial ends once a ring at 667 MHz or more has given its three edges; a slower one runs again to 20 ns
SEARCH_STOP = 16.5e-9
SEARCH_LONG = 20e-9
STEP = 20e-12
DUTY_STOP = 60e-9
DUTY_CYCLES = 8

# the duty run starts the ring with a small kick on the I phase, passed on to the
# I buffer's gates in the ratio of its coupling divider, so that no coupling
# capacitor starts with a charge that its bias resistor would take long to remove
KICK = 0.01
COUPLING = 0.72
RING_PHASES = ["i_p", "i_n", "q_p", "q_n"]
BUFFER_GATES = ["xbuf_i.gate_p", "xbuf_i.gate_n", "xbuf_q.gate_p", "xbuf_q.gate_n"]


class BenchError(Exception):
    pass


def subckts(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def cell_library(netlist_path):
    cells = subckts(Path(netlist_path).read_text())
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise BenchError(f"no netlist for {', '.join(missing)}")
    return "\n".join(cells[cell] for cell in CELLS)


def wire_estimates(nets):
    """The top level's wire capacitors on the given nets."""
    estimates = {}
    for line in (ROOT / "netlist" / "qpll_analog.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_") and fields[1] in nets:
            estimates[fields[1]] = f"{fields[0]} {fields[1]} 0 {fields[3]}"
    missing = [net for net in nets if net not in estimates]
    if missing:
        raise BenchError(f"qpll_analog has no wire estimate on {', '.join(missing)}")
    return "\n".join(estimates[net] for net in nets)


def code_drivers(codes):
    """Static controller outputs, each through its own kit inverter."""
    lines = []
    for net, value in codes.items():
        level = "0" if value else "{vdd}"
        lines.append(f"vset_{net} set_{net} 0 {level}")
        lines.append(f"xinv_{net} set_{net} 0 0 vstim vstim {net} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def circuit(band, vdd, start):
    codes = {"en_bias": 1, "en_vco": 1, "iq_chop": 0, "ref_clk": 0, "mc": 0}
    codes.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    codes.update({f"trim{bit}": 0 for bit in range(6)})
    bands = " ".join(f"band{bit}" for bit in range(5))
    trims = " ".join(f"trim{bit}" for bit in range(6))
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vbuf_i vdd_i 0 {vdd}",
        "vbuf_q vdd_q 0 {vdd}",
        "vstim vstim 0 {vdd}",
        code_drivers(codes),

        # vctrl held at vmid, as the filter preset leaves it
        f"vctl ctl 0 {0.472 * vdd:.4f}",
        "rctl ctl vctrl 1k",
        "xbias en_bias ib_cp ib_rep vmid vlo vhi vdd 0 bias_gen",
        "rcp vdd ib_cp 60k",
        f"xrep en_vco ib_rep vctrl {bands} {RING_BIAS} vdd 0 replica_bias",
        f"xring i_p i_n q_p q_n vctrl {bands} {RING_BIAS} vdd 0 ring_core",

        f"xbuf_i i_p i_n {trims} clk_i vdd_i 0 cml_to_cmos",
        f"xbuf_q q_p q_n {trims} clk_q vdd_q 0 cml_to_cmos",
        f"cload_i clk_i 0 {LOAD}",
        f"cload_q clk_q 0 {LOAD}",
        "xpre clk_i mc pre_out vdd 0 prescaler",
        "xpre_dummy clk_q 0 pre_dummy vdd 0 prescaler",
        "xiq clk_i clk_q iq_chop ref_clk iq_late vdd 0 iq_detector",
        "riq iq_late 0 1meg",
        wire_estimates(RING_NETS + CLOCK_NETS + ["pre_out", "pre_dummy"]),

        replica_seed(""),
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()),
    ])


def search_control(vdd, start):
    """Band search to the controller's code, then the balanced operating point of the band found.

    The controller's successive approximation keeps the highest band whose ring runs at or
    below the target (band 0 if none does), and then the nearer of that band and the one
    above. The deck reaches the same two bands by a walk from the start band, one band at a
    time, while the frequency rises with the band code, and fails on a band that breaks
    that rise. From the right start it runs two bands in place of five or six.
    """
    probes = " ".join(f"v({node})" for node in RING_PHASES + BUFFER_GATES)
    return f"""
let half = {vdd / 2}
let found = vector(32)*0
let code = {start}
let trial = code
let way = 0
let done = 0
while done = 0
  let freq = found[$&trial]
  if freq = 0
    foreach bit 0 1 2 3 4
      let level = (1 - (floor(trial/2^$bit) - 2*floor(trial/2^($bit + 1))))*2*half
      alter vset_band{{$bit}} dc = $&level
    end
    tran {STEP:.3e} {SEARCH_STOP:.3e} 0 {STEP:.3e}
    let first = -1
    let last = -1
    meas tran first when v(clk_i)=$&half rise=1 from={SEARCH_FROM:.3e}
    meas tran last when v(clk_i)=$&half rise=3 from={SEARCH_FROM:.3e}
    if last < 0
      echo "search band $&trial runs on"
      tran {STEP:.3e} {SEARCH_LONG:.3e} 0 {STEP:.3e}
      let first = -1
      let last = -1
      meas tran first when v(clk_i)=$&half rise=1 from={SEARCH_FROM:.3e}
      meas tran last when v(clk_i)=$&half rise=3 from={SEARCH_FROM:.3e}
    end
    let freq = 0
    if first > 0
      if last > first
        let freq = 2/(last - first)
      end
    end
    let found[$&trial] = freq
    echo "search band $&trial = $&freq"
    if freq = 0
      echo "search failed"
      quit 1
    end
    if trial > 0
      let below = found[$&trial - 1]
      if below >= freq
        echo "search not rising at band $&trial"
        quit 1
      end
    end
    if trial < 31
      let above = found[$&trial + 1]
      if above > 0
        if freq >= above
          echo "search not rising at band $&trial"
          quit 1
        end
      end
    end
  end
  if way = 0
    if freq <= {TARGET}
      let way = 1
    else
      let way = -1
    end
  end
  if way = 1
    if freq <= {TARGET}
      let code = trial
      if code < 31
        let trial = code + 1
      else
        let done = 1
      end
    else
      let done = 1
    end
  else
    if freq > {TARGET}
      let code = trial
      if code > 0
        let trial = code - 1
      else
        let done = 1
      end
    else
      let code = trial
      let done = 1
    end
  end
end
if code < 31
  let above = code + 1
  let freq_above = found[$&above]
  let freq_code = found[$&code]
  if abs(freq_above - {TARGET}) < abs(freq_code - {TARGET})
    let code = above
  end
end
echo "band = $&code"
foreach bit 0 1 2 3 4
  let level = (1 - (floor(code/2^$bit) - 2*floor(code/2^($bit + 1))))*2*half
  alter vset_band{{$bit}} dc = $&level
end
op
print {probes}
"""


def start_conditions(balance):
    """Node voltages that kick the ring out of its balanced operating point."""
    start = dict(balance)
    for phase, sign in (("p", 1), ("n", -1)):
        start[f"i_{phase}"] += sign * KICK
        start[f"xbuf_i.gate_{phase}"] += sign * KICK * COUPLING
    return start


# a trial too slow for its short run leaves these two measures without an edge
SHORT_TRIAL = re.compile(r"^Error: measure\s+(first|last)\s+when\(WHEN\) : out of interval\s*$", re.M)


def reported_error(output):
    """Whether ngspice reported an error other than a short trial's missing edge."""
    return re.search(r"^\s*(Error|doAnalyses:)", SHORT_TRIAL.sub("", output), re.M) is not None


class Bench:
    def __init__(self, header, library, folder, vdd, environment=None):
        self.header = header
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "cells.spice").write_text(library)
        self.vdd = vdd
        self.environment = environment

    def run(self, name, band, control, start):
        deck = self.folder / f"{name}.spice"
        deck.write_text("\n".join([
            f"* qpll buffer bench: {name}",
            f".include {self.header}",
            f".include {STDCELLS}",
            ".include cells.spice",
            f".param vdd={self.vdd}",
            # the 1 Tohm shunts keep one mismatch sample's first Newton step from running away
            ".option method=trap rshunt=1e12",
            circuit(band, self.vdd, start),
            ".control",
            "set num_threads=1",
            control.strip(),
            ".endc",
            ".end",
        ]) + "\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                env=self.environment)
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {name}; see {log}")
        if reported_error(result.stdout + result.stderr):
            raise BenchError(f"ngspice reported an error on {name}; see {log}")
        return result.stdout

    def search(self, start):
        """Band nearest the target at vmid, its frequency and its balanced node voltages."""
        kick = {"i_p": 1.1, "i_n": 0.9}
        output = self.run("search", start, search_control(self.vdd, start), kick)
        return search_result(output)

    def duty_run(self, band, start):
        wave = self.folder / "duty.dat"
        if wave.exists():
            wave.unlink()
        outputs = ["v(clk_i)", "v(clk_q)", "i(vbuf_i)", "i(vbuf_q)"]
        control = "\n".join([
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=14",
            f"tran {STEP:.3e} {DUTY_STOP:.4e} 0 {STEP:.3e}",
            f"wrdata {wave.name} {' '.join(outputs)}",
        ])
        self.run("duty", band, control, start)
        return measure.read_wrdata(wave)


def search_result(output):
    """Band, its frequency and the operating point from the search deck's printout."""
    if re.search(r"^search failed", output, re.M):
        raise BenchError("the ring did not run in a band trial of the search")
    falling = re.search(r"^search not rising at band (\d+)", output, re.M)
    if falling:
        raise BenchError(f"band {falling.group(1)} breaks the rise of frequency with band code at vmid")
    trials = {int(band): float(freq)
              for band, freq in re.findall(r"^search band (\d+) = (\S+)\s*$", output, re.M)}
    chosen = re.search(r"^band = (\d+)\s*$", output, re.M)
    if not trials or not chosen:
        raise BenchError("the band search printed no result")
    band = int(chosen.group(1))
    if band not in trials:
        raise BenchError(f"band {band} was chosen without a run")
    balance = {}
    for node in RING_PHASES + BUFFER_GATES:
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", output, re.M)
        if not match:
            raise BenchError(f"the operating point printed no v({node})")
        balance[node] = float(match.group(1))
    return band, trials, balance


def duty_cycle(t, v, level, cycles, skip=0):
    """Total high time over total period of complete cycles counted back from the last, in percent.

    skip leaves out that many cycles at the end, to compare a window with the one after it.
    """
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if len(rises) < cycles + skip + 1:
        raise measure.MeasureError(f"{len(rises)} rising edges, {cycles + skip + 1} are needed")
    starts = rises[len(rises) - cycles - skip - 1:len(rises) - skip]
    high = 0.0
    for start, end in zip(starts[:-1], starts[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling edges in the cycle from {start:.6e} s")
        high += inside[0] - start
    return float(high / (starts[-1] - starts[0]) * 100)


def worst_duty(duties):
    """The duty cycle furthest from 50%."""
    if not duties:
        raise measure.MeasureError("no duty cycle to judge")
    return max(duties, key=lambda duty: abs(duty - 50))


def header_with_seed(header, seed, folder):
    """A copy of a corner header with kit mismatch on and a fixed seed."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise BenchError(f"{header} has no mismatch switch to turn on")
    path = Path(folder) / "header.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f".option seed={seed}\n")
    return str(path)


def kit_init(folder):
    """An environment whose ngspice reads the kit's own start-up file.

    The kit's file sets the HSPICE compatibility mode that its models need for W and nf,
    as signoff does, and a run without it gives another ring frequency.
    """
    init = Path(folder).resolve() / "init"
    init.mkdir(parents=True, exist_ok=True)
    kit = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (init / ".spiceinit").write_text(kit.read_text() + "set num_threads=1\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(init)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--seed", type=int, help="by hand: mismatch sample with this seed")
    parser.add_argument("--dir", help="run folder when run by hand")
    args = parser.parse_args()

    if args.corner:
        header = str(ROOT / "build" / "corner" / f"{args.corner}.spice")
        tag = args.corner if args.seed is None else f"{args.corner}_seed{args.seed}"
        folder = Path(args.dir or ROOT / "build" / "buffer" / tag)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "netlist_in.spice"
        netlist.write_text("\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                                     for cell in CELLS))
        if args.seed is not None:
            header = header_with_seed(header, args.seed, folder)
        vdd = float(re.search(r"\.param vdd=(\S+)", Path(header).read_text()).group(1))
        environment = kit_init(folder)
    else:
        header = os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        environment = None

    bench = Bench(header, cell_library(netlist), folder, vdd, environment)
    corner = args.corner or os.environ["SIGNOFF_CORNER"]
    band, trials, balance = bench.search(WALK_START[corner])
    data = bench.duty_run(band, start_conditions(balance))

    time = data["time"]
    duties = {clock: duty_cycle(time, data[f"v({clock})"], vdd / 2, DUTY_CYCLES) for clock in CLOCK_NETS}
    earlier = {clock: duty_cycle(time, data[f"v({clock})"], vdd / 2, DUTY_CYCLES, skip=DUTY_CYCLES)
               for clock in CLOCK_NETS}
    edges = measure.crossings(time, data["v(clk_i)"], vdd / 2, "rise")[-DUTY_CYCLES - 1:]
    powers = [measure.average_power(time, -data[f"i(vbuf_{side})"], vdd, edges[0], edges[-1]) for side in "iq"]

    print(f"band = {band}")
    print(f"ring_mhz = {DUTY_CYCLES / (edges[-1] - edges[0]) / 1e6:.2f}")
    print(f"ring_search_mhz = {trials[band] / 1e6:.2f}")
    print(f"duty_i_pct = {duties['clk_i']:.3f}")
    print(f"duty_q_pct = {duties['clk_q']:.3f}")
    print(f"duty_settle_pct = {max(abs(duties[c] - earlier[c]) for c in CLOCK_NETS):.3f}")
    print(f"duty_pct = {worst_duty(list(duties.values())):.3f}")
    print(f"buffer_power_mw = {max(powers) * 1e3:.3f}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
