"""Model bench of qpll: block measurements, loop dynamics over N, cold-start lock and the noise estimate.

Runs as a signoff command bench (it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR), or by hand with --corner, which takes the header from build/corner and
the cells from build/netlist.

Phase noise and jitter are estimates from simulated sensitivities and device noise:
ngspice has no periodic noise analysis and its devices are silent in transient.
"""

import argparse
import csv
import dataclasses
import json
import os
import re
import resource
import sys
import tomllib
import types
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model"), str(ROOT / "tests" / "logic")]

import filter_sizing  # noqa: E402
import loop  # noqa: E402
import loop_model  # noqa: E402
import loop_response  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import run as logic_bench  # noqa: E402

FREF = loop.FREF
DIVIDES = range(12, 17)
JITTER_N = loop.N
OFFSET = 1e6
REFERENCE_CARRIER = 800e6
SWEEP = "dec 10 1k 1g"

RING_NODES = ["i_p", "i_n", "q_p", "q_n"]
RING_INSTANCES = ("xring", "xrep", "xbias")
KICK_CHARGE = 0.4e-15
KICK_WIDTH = 20e-12
KICKS_PER_NODE = 8
KICK_SPACING = 6
BIAS_POINTS = 8
ISF_ORDER = 4
LOGIC_CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"
CELLS = [cell for cell in loop.CELLS if cell != "iq_detector"]

BenchError = loop.BenchError

# .sens moves every kit model parameter in turn, and a zero length or width offset moved by its
# absolute step of 1 um leaves the device without a channel, which BSIM4 reports and sens skips
SENSITIVITY_MESSAGES = re.compile(r"^(GET ERROR: .*|Fatal error: BSIM4\w*: mosfet .*: Effective channel "
                                  r"(length|width)[^:]*<= 0)$\n?", re.M)


def ports_of(library):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", library, re.M | re.I):
        found[match.group(1).lower()] = match.group(2).split()
    return found


def instance(ports, name, cell, **nets):
    """An instance line with every port of the cell's own list, each named or left as itself."""
    nets.setdefault("vss", "0")
    return f"{name} {' '.join(nets.get(port, port) for port in ports[cell])} {cell}"


def stretch_window(row):
    limits = tomllib.loads((ROOT / "signoff" / "qpll.limits.toml").read_text())
    for spec in limits["spec"]:
        if spec["name"] == row:
            return spec.get("min"), spec.get("max")
    raise BenchError(f"no row {row} in the limits")


def wire(net):
    """The wire estimate of qpll_analog on a net, to ground."""
    for line in loop.joined_lines(loop.top_level()):
        fields = line.split()
        if len(fields) == 4 and fields[0] == f"cw_{net}":
            return f"{fields[0]} {fields[1]} 0 {fields[3]}"
    raise BenchError(f"qpll_analog has no wire estimate on {net}")


def design_gain():
    """Icp Kvco / N of the design point for which the filter is sized."""
    return filter_sizing.pump_current(filter_sizing.DESIGN_CODE) * filter_sizing.DESIGN_KVCO / 16


def worst_inside(values, low, high):
    """The value with the least margin to a window; a missing end is no limit."""
    def margin(value):
        return min(value - low if low is not None else np.inf, high - value if high is not None else np.inf)
    return min(values, key=margin)


class ModelBench(loop.Bench):
    def __init__(self, header, library, folder, vdd):
        super().__init__(header, library, folder, vdd)
        self.ports = ports_of(library)

    def simulate(self, name, body, control, library="cells.spice"):
        return self.simulate_many([(name, body, control, library)])[name]

    def simulate_many(self, jobs):
        """Decks side by side, and their printed output by name."""
        started = [(name, loop.DECKS.submit(self.folder, self.write(name, body, control, library)),
                    any(line.startswith("sens ") for line in control))
                   for name, body, control, library in jobs]
        printed = {}
        for name, run, sensitivity in started:
            returncode, output, errors = run.result()
            text = output + errors
            if sensitivity:
                text, dropped = SENSITIVITY_MESSAGES.subn("", text)
                text += f"{dropped} messages of the .sens parameter moves left out\n"
            (self.folder / f"{name}.log").write_text(text)
            if returncode != 0 or re.search(r"^\s*(Error|doAnalyses:|Fatal)", text, re.M | re.I):
                raise BenchError(f"ngspice failed on {name}; see {self.folder / name}.log")
            printed[name] = output
        return printed

    def write(self, name, body, control, library):
        deck = self.folder / f"{name}.spice"
        deck.write_text("\n".join([
            f"* qpll model bench: {name}",
            f".include {self.header}",
            f".include {loop.STDCELLS}",
            f".include {library}",
            f".param vdd={self.vdd}",
            ".option method=trap",
            body,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=14",
            "set filetype=ascii",
            *control,
            ".endc",
            ".end",
        ]) + "\n")
        return deck.name

    def printed(self, text, names):
        """Values of print lines, in order, for the names asked."""
        found = re.findall(r"^(\S+) = (\S+)$", text, re.M)
        return [(name.lower(), float(value)) for name, value in found if name.lower() in names]

    def bias_gen(self):
        """bias_gen enabled, with a resistor on ib_rep, which no deck here loads."""
        return "\n".join([instance(self.ports, "xbias", "bias_gen", en="vstim"), "rrep vdd ib_rep 60k"])


# loop set-up as the controller makes it

def extend(points, codes):
    """Values at every code from a few, linear in log f between them and past both ends."""
    known = sorted(points)
    if len(known) < 2:
        raise BenchError("the band search measured fewer than two bands")
    logs = np.log([points[code] for code in known])
    values = {}
    for code in codes:
        if code in points:
            values[code] = points[code]
            continue
        index = int(np.clip(np.searchsorted(known, code), 1, len(known) - 1))
        low, high = known[index - 1], known[index]
        slope = (logs[index] - logs[index - 1]) / (high - low)
        values[code] = float(np.exp(logs[index - 1] + slope * (code - low)))
    return values


def ring_rows(grid, levels, reference, at_vmid, ends):
    """Every band's frequency over the grid of vctrl points.

    reference is the band with a table over the whole grid. Bands measured at vlo and vhi
    are linear through their three points between vlo and vhi and follow the reference's
    shape outside, and bands known at vmid alone follow its shape throughout.
    """
    vmid, vlo, vhi = levels
    band, row = reference
    shape = row / np.interp(vmid, grid, row)
    rows = {}
    for code, middle in extend(at_vmid, range(32)).items():
        if code == band:
            rows[code] = np.array(row)
            continue
        values = middle * shape
        if code in ends:
            low, high = ends[code]
            inner = (grid >= vlo) & (grid <= vhi)
            values[inner] = np.interp(grid[inner], [vlo, vmid, vhi], [low, middle, high])
            below, above = grid < vlo, grid > vhi
            values[below] = low * shape[below] / np.interp(vlo, grid, shape)
            values[above] = high * shape[above] / np.interp(vhi, grid, shape)
        rows[code] = values
    return rows


def lock_point(grid, row, output):
    if not row[0] <= output <= row[-1]:
        raise BenchError(f"the band runs {row[0] / 1e6:.1f} to {row[-1] / 1e6:.1f} MHz over the pump's window "
                         f"and can't reach {output / 1e6:.1f} MHz")
    return float(np.interp(output, row, grid))


def local_gain(grid, row, vctrl, span=0.02):
    low, high = max(vctrl - span, grid[0]), min(vctrl + span, grid[-1])
    return float((np.interp(high, grid, row) - np.interp(low, grid, row)) / (high - low))


def locked_table(bench, side):
    """Bias levels, the band of N = 16 with its table over the window and lock point, and the pump code there.

    The other N's band searches start on side as soon as the band of N = 16 is known;
    setup.others gives their bands and the ends of each band they found.
    """
    levels = loop.bias_levels(bench)
    vmid, vlo, vhi = levels
    at_vmid = {}
    locked_band = loop.band_search(bench, vmid, JITTER_N * FREF, at_vmid)[0]
    others = side.submit(other_bands, bench, levels, at_vmid, locked_band)
    table = [(locked_band, vlo, f"b{locked_band}_lo"), (locked_band, vhi, f"b{locked_band}_hi")]
    table += [(locked_band, level, f"f{level:.3f}") for level in loop.RING_POINTS]
    measured = loop.ring_frequencies(bench, table)
    grid, row = loop.ring_table(bench, locked_band, levels, at_vmid[locked_band],
                                {level: f for (_, level), f in measured.items()})
    vlock = lock_point(grid, row, JITTER_N * FREF)
    locked_code = loop.gain_rule(measured[locked_band, vlo], measured[locked_band, vhi], JITTER_N * FREF)[0]
    return types.SimpleNamespace(levels=levels, at_vmid=at_vmid, locked_band=locked_band, others=others,
                                 measured=measured, grid=grid, row=row, vlock=vlock, locked_code=locked_code)


def loop_codes(setup, other, other_ends):
    """Band and pump code at every N as the controller sets them, and every band's row."""
    vmid, vlo, vhi = setup.levels
    measured = {**setup.measured, **other_ends}
    bands = {n: setup.locked_band if n == JITTER_N else other[n] for n in DIVIDES}
    settings = {}
    for n, band in bands.items():
        code, difference = loop.gain_rule(measured[band, vlo], measured[band, vhi], n * FREF)
        settings[n] = {"band": band, "code": code, "difference": difference}

    ends = {band: (measured[band, vlo], measured[band, vhi]) for band in set(bands.values())}
    rows = ring_rows(setup.grid, setup.levels, (setup.locked_band, setup.row), setup.at_vmid, ends)
    return settings, rows


def loop_settings(setup, other, other_ends, pump):
    """Band, pump code, lock point, ring gain, pump current and loop-gain error at every N, and every band's row.

    The ring's gain and the pump's current at N other than 16 come from the band rows and
    the pump run at N = 16's code; the gain bench measures both at every N.
    """
    settings, rows = loop_codes(setup, other, other_ends)
    if not (pump[0] > 0 and pump[1] > 0):
        raise BenchError(f"the pump gives {pump[0] * 1e6:.2f} uA up and {pump[1] * 1e6:.2f} uA down, "
                         "so no loop can be modelled on it")

    unit = loop.pump_unit(pump, settings[JITTER_N]["code"])
    for n, state in settings.items():
        state["vlock"] = lock_point(setup.grid, rows[state["band"]], n * FREF)
        state["kvco"] = local_gain(setup.grid, rows[state["band"]], state["vlock"])
        state["icp"] = unit * (loop_model.DAC_BASE + state["code"])
        state["gain_error"] = state["icp"] * state["kvco"] / n / design_gain() - 1
    return settings, rows


def plant_file(params, path):
    figures = {field.name: getattr(params, field.name) for field in dataclasses.fields(params)}
    ring = figures.pop("ring")
    figures = {name: float(value) for name, value in figures.items()}
    figures["ring"] = {"vctrl": ring.vctrl.tolist(),
                       "bands": {str(band): row.tolist() for band, row in ring.freq.items()}}
    Path(path).write_text(json.dumps(figures, indent=1))


def cold_starts(folder, params, corner):
    """Lock time of the controller RTL from reset at every N, on the sampled model of this corner."""
    logic_bench.require_tools()
    folder.mkdir(parents=True, exist_ok=True)
    plant = (folder / "plant.json").resolve()
    plant_file(params, plant)
    # the plant's detector takes its trim step from the logic bench's corner figures, which lock does not use
    known = json.loads(LOGIC_CORNERS.read_text())
    detector_corner = corner if corner in known and corner != "common" else "tt"
    cases = [{"name": f"model_cold_start_n{n}", "kind": "cold_start", "corner": detector_corner, "n": n,
              "plant": str(plant)} for n in DIVIDES]
    cases_file = folder / "cases.json"
    cases_file.write_text(json.dumps(cases, indent=1))
    selected, outcome, saved = logic_bench.simulate(None, folder, cases_file)
    found = {}
    for case in cases:
        name = case["name"]
        figures = saved.get(name, {})
        if outcome[name] is not None:
            print(f"model bench: {name}: {outcome[name].splitlines()[0]}", file=sys.stderr)
        if "lock_us" not in figures:
            raise BenchError(f"{name} did not lock: {outcome[name]}")
        found[case["n"]] = figures
    return found


# ring noise

def held_ring_body(band, vctrl, held):
    """The ring deck with vctrl driven straight and the four ring nodes held."""
    lines = []
    for line in loop.ring_body(band, vctrl).splitlines():
        if line.startswith("vctl "):
            lines.append(f"vctl vctrl 0 {vctrl:.5f}")
        elif line.startswith(".ic "):
            lines += [f"vhold_{node} {node} 0 dc {held[node]:.6f}" for node in RING_NODES]
        elif not line.startswith("rctl "):
            lines.append(line)
    if len(lines) != len(loop.ring_body(band, vctrl).splitlines()) + len(RING_NODES) - 2:
        raise BenchError("the ring deck of the loop bench no longer has vctl, rctl and .ic lines")
    return "\n".join(lines)


def isf_run(bench, band, vctrl, period):
    """One transient with small charge kicks on every ring node, and the phase each leaves."""
    start = 20e-9
    kicks = []
    for index in range(KICKS_PER_NODE * len(RING_NODES)):
        node = RING_NODES[index % len(RING_NODES)]
        fraction = (index // len(RING_NODES) + (index % len(RING_NODES)) / len(RING_NODES)) / KICKS_PER_NODE
        kicks.append((node, start + (index + 1) * KICK_SPACING * period + fraction * period))
    stop = kicks[-1][1] + (KICK_SPACING + 1) * period
    current = KICK_CHARGE / (0.75 * KICK_WIDTH)
    sources = []
    for node in RING_NODES:
        points = ["0 0"]
        for name, time in kicks:
            if name == node:
                edge = KICK_WIDTH / 4
                points += [f"{time - 2 * edge:.6e} 0", f"{time - edge:.6e} {current:.6e}",
                           f"{time + edge:.6e} {current:.6e}", f"{time + 2 * edge:.6e} 0"]
        sources.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    body = loop.ring_body(band, vctrl) + "\n" + "\n".join(sources)
    outputs = " ".join(f"v({node})" for node in RING_NODES)
    bench.simulate("isf", body, [f"tran 5p {stop:.6e} 0 5p", f"wrdata isf.dat {outputs}"])
    data = measure.read_wrdata(bench.folder / "isf.dat")
    time = data["time"]
    differential = data["v(i_p)"] - data["v(i_n)"]
    edges = measure.crossings(time, differential, 0.0, "rise")
    centres = np.array([kick[1] for kick in kicks])
    steps = noise.kick_phases(edges, centres, before=3, settle=3, after=2)
    previous = edges[np.searchsorted(edges, centres) - 1]
    following = edges[np.searchsorted(edges, centres)]
    phases = 2 * np.pi * (centres - previous) / (following - previous)
    return data, edges, kicks, phases, steps / KICK_CHARGE


def stage_isf(kicks, phases, sensitivity):
    """Fourier fits of h_i_p and h_q_p, pooling each n node half a cycle away."""
    fits = {}
    for positive, negative in (("i_p", "i_n"), ("q_p", "q_n")):
        angles, values = [], []
        for (node, _), phase, value in zip(kicks, phases, sensitivity):
            if node == positive:
                angles.append(phase)
                values.append(value)
            elif node == negative:
                angles.append(phase + np.pi)
                values.append(value)
        fits[positive] = noise.fit_isf(np.array(angles), np.array(values), ISF_ORDER)
    return fits


def node_isf(fits, node, phase):
    positive = node[0] + "_p"
    shift = np.pi if node.endswith("_n") else 0.0
    return noise.isf_value(fits[positive], np.asarray(phase) - shift)


def probed_library(bench, cells):
    """Copies of the cells with a zero current source on every inner net, for DC transfers."""
    library = bench.library
    found = loop.subckts(library)
    injections = {}
    for cell in cells:
        text = found[cell]
        ports = bench.ports[cell]
        nets = set()
        for line in loop.joined_lines(text)[1:-1]:
            device = parse_device(line, set())
            if device:
                nets.update(device[1])
        inner = sorted(net for net in nets if net not in ports and net not in ("0",))
        sources = "\n".join(f"iinj_{net} 0 {net} dc 0" for net in inner)
        injections[cell] = inner
        closing = text.rfind("\n.ends")
        library = library.replace(text, text[:closing] + "\n" + sources + text[closing:])
    (bench.folder / "cells_probed.spice").write_text(library)
    return injections


def parse_device(line, known):
    """Name, nodes, model and the rest of an element line, for kit devices and known subcircuits."""
    fields = line.split()
    if not fields or fields[0][0] in "*.":
        return None
    kind = fields[0][0].lower()
    if kind == "x":
        for index, field in enumerate(fields[1:], 1):
            if field.lower() in known or field.lower().startswith(("sky130_fd_pr__", "sky130_fd_sc_")):
                rest = line.split(None, index + 1)[index + 1] if len(fields) > index + 1 else ""
                return fields[0], fields[1:index], field.lower(), rest
        raise BenchError(f"cannot read the instance {fields[0]}")
    if kind in "rcl":
        return fields[0], fields[1:3], None, " ".join(fields[3:])
    raise BenchError(f"cannot read the element {fields[0]}")


def terminal_pairs(bench, cells):
    """Channel or body terminals of every kit device in the cells, as (device, a, b) with local nets."""
    found = loop.subckts(bench.library)
    pairs = []
    for cell, instance_name in cells.items():
        for line in loop.joined_lines(found[cell])[1:-1]:
            device = parse_device(line, set())
            if not device or device[2] is None:
                continue
            name, nodes, model, _ = device
            if "fet" in model:
                pairs.append((f"{instance_name}.{name.lower()}", cell, nodes[0], nodes[2]))
            elif "__res_" in model:
                pairs.append((f"{instance_name}.{name.lower()}", cell, nodes[0], nodes[1]))
    return pairs


def instance_nets(body, name):
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields[1:-1]
    raise BenchError(f"no instance {name} in the deck")


def ring_point_job(tag, body, gains, injections, cells, top_nets):
    """The deck for device noise on dphi/dt and the DC transfer of every unheld net at one point of the cycle."""
    chain = []
    previous = "0"
    for index, node in enumerate(RING_NODES):
        chain.append(f"hphi{index} phi{index} {previous} vhold_{node} {gains[node]:.6e}")
        previous = f"phi{index}"
    body = "\n".join([body, *chain, "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
                      *[f"iinj_top_{net} 0 {net} dc 0" for net in top_nets]])
    sources = [(f"i.{cells[cell]}.iinj_{net}", (cell, net)) for cell, nets in injections.items() for net in nets]
    sources += [(f"iinj_top_{net}", ("top", net)) for net in top_nets]
    # one sensitivity run gives every transfer from a single operating point, because an operating
    # point per source needs its own gmin stepping of about 0.5 s
    control = [f"noise v({previous}) vnin {SWEEP} 1", "setplot noise1", f"write {tag}.raw", f"sens v({previous})"]
    for first in range(0, len(sources), 8):
        control.append("print " + " ".join(source for source, _ in sources[first:first + 8]))
    return (tag, body, control, "cells_probed.spice"), sources


def ring_point_result(bench, tag, text, sources):
    """Noise vectors and DC transfers of one point from its printed output."""
    found = dict(bench.printed(text, {source.lower() for source, _ in sources}))
    missing = [source for source, _ in sources if source.lower() not in found]
    if missing:
        raise BenchError(f"{tag} printed no DC transfer from {', '.join(missing[:3])}")
    transfer = {key: found[source.lower()] for source, key in sources}
    return noise.read_raw(bench.folder / f"{tag}.raw"), transfer


def ring_noise(bench, band, vlock, f_lock):
    period = 1 / f_lock
    data, edges, kicks, phases, sensitivity = isf_run(bench, band, vlock, period)
    fits = stage_isf(kicks, phases, sensitivity)

    # operating points along a clean cycle before the first kick
    first = int(np.searchsorted(edges, kicks[0][1])) - 2
    cycle_start, cycle_end = edges[first - 1], edges[first]
    angles = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = cycle_start + angles / (2 * np.pi) * (cycle_end - cycle_start)

    cells = {"ring_core": "xring", "replica_bias": "xrep", "bias_gen": "xbias"}
    injections = probed_library(bench, cells)
    pairs = terminal_pairs(bench, cells)
    prepared = []
    for index, (angle, time) in enumerate(zip(angles, times)):
        held = {node: float(np.interp(time, data["time"], data[f"v({node})"])) for node in RING_NODES}
        gains = {node: float(node_isf(fits, node, angle)[0]) for node in RING_NODES}
        body = held_ring_body(band, vlock, held)
        outer = {cell: dict(zip(bench.ports[cell], instance_nets(body, name))) for cell, name in cells.items()}
        top_nets = sorted({net for nets in outer.values() for net in nets.values()}
                          - set(RING_NODES) - {"vdd", "0", "vctrl", "vstim"})
        prepared.append((gains, outer, *ring_point_job(f"ringnoise_{index}", body, gains, injections, cells,
                                                        top_nets)))
    printed = bench.simulate_many([job for _, _, job, _ in prepared])

    points = []
    for gains, outer, job, sources in prepared:
        vectors, transfer = ring_point_result(bench, job[0], printed[job[0]], sources)

        def through(cell, net):
            if net in outer[cell]:
                net = outer[cell][net]
                return gains.get(net, transfer.get(("top", net), 0.0))
            return transfer.get((cell, net), 0.0)

        # channel noise leaves the first terminal and enters the second
        signs = {device: np.sign(through(cell, b) - through(cell, a)) or 1.0 for device, cell, a, b in pairs}
        points.append({device: (total, slow, signs.get(device, 1.0))
                       for device, (total, slow) in noise.device_noise(vectors, RING_INSTANCES).items()})
    frequency = vectors["frequency"]
    f_ring = 1 / (cycle_end - cycle_start)
    folded, close = noise.ring_noise(frequency, points, f_ring)
    return {"frequency": frequency, "folded": folded, "close": close, "f_ring": f_ring,
            "kick_phases": phases, "sensitivity": sensitivity}


# pump, filter and edge noise at the locked bias

def white_and_flicker(vectors, instances):
    spectra = noise.device_noise(vectors, instances)
    total = sum(pair[0] for pair in spectra.values())
    slow = sum(pair[1] for pair in spectra.values())
    return np.clip(total - slow, 0, None), slow


def pump_noise(bench, code, vlock):
    """Noise current into vctrl with up and dn both asserted, as during the reset pulse."""
    codes = {"en_bias": 1, "up": 1, "up_b": 0, "dn": 1, "dn_b": 0, **loop.icp_bits(code)}
    lines = ["vsup vdd 0 {vdd}", "vstim vstim 0 {vdd}", loop.code_drivers(codes),
             loop.top_instances(["bias_gen", "charge_pump"]), "rrep vdd ib_rep 60k",
             f"vhold vctrl 0 {vlock:.5f}", "hout out 0 vhold 1", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    bench.simulate("pump_noise", "\n".join(lines),
                   [f"noise v(out) vnin {SWEEP} 1", "setplot noise1", "write pump_noise.raw"])
    vectors = noise.read_raw(bench.folder / "pump_noise.raw")
    return vectors["frequency"], white_and_flicker(vectors, ("xcp", "xbias"))


def filter_noise(bench, code, vlock):
    """Open-circuit noise voltage of the filter on vctrl, with the pump idle."""
    codes = {"en_bias": 1, "up": 0, "up_b": 1, "dn": 0, "dn_b": 1, **loop.icp_bits(code),
             **{port: 0 for port in bench.ports["loop_filter"] if port.startswith("lf_preset")}}
    body = "\n".join(["vsup vdd 0 {vdd}", "vstim vstim 0 {vdd}", loop.code_drivers(codes),
                      loop.top_instances(["bias_gen", "charge_pump", "loop_filter"]), "rrep vdd ib_rep 60k",
                      f"vpark park 0 {vlock:.5f}", "rpark park vctrl 1e12", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"])
    bench.simulate("filter_noise", body, [f"noise v(vctrl) vnin {SWEEP} 1", "setplot noise1",
                                          "write filter_noise.raw"])
    vectors = noise.read_raw(bench.folder / "filter_noise.raw")
    white, slow = white_and_flicker(vectors, ("xlf",))
    return vectors["frequency"], white + slow


def opened_cell(bench, cell):
    """A copy of the cell with every inner net brought out as a port, so a deck can hold it."""
    text = loop.subckts(bench.library)[cell]
    ports = bench.ports[cell]
    nets = []
    for line in loop.joined_lines(text)[1:-1]:
        device = parse_device(line, set())
        if device:
            nets += [net for net in device[1] if net not in ports and net not in nets and net != "0"]
    header, _, rest = text.partition("\n")
    opened = f".subckt {cell}_open {' '.join(ports + nets)}\n{rest}"
    return opened, ports + nets


def place_open(bench, name, cell, nets):
    """An opened cell's instance, its inner nets named name_net at the top."""
    text, ports = opened_cell(bench, cell)
    top = [nets.get(port, f"{name}_{port}" if port not in bench.ports[cell] else port) for port in ports]
    top = ["0" if net == "vss" else net for net in top]
    return text, f"{name} {' '.join(top)} {cell}_open", [net for net in top if net not in ("vdd", "0")]


def crossing(time, value, level, after, before):
    """Crossings (either way) within (after, before], each with its slope."""
    found = []
    for edge in ("rise", "fall"):
        for moment in measure.crossings(time, value, level, edge):
            if after < moment <= before:
                index = int(np.searchsorted(time, moment))
                slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
                found.append((moment, abs(slope)))
    return found


def held_noise_runs(bench, name, body, nets, data, crossings):
    """Noise current into each crossing net and the current that slews it, every net of the block held.

    The crossings run one after another in a single ngspice process, which saves the start-up
    and model parsing of a deck each. Returns each crossing's raw file and slewing current.
    """
    def held(moment):
        return [float(np.interp(moment, data["time"], data[f"v({net})"])) for net in nets]

    targets = sorted({nets.index(net) for net, _ in crossings})
    lines = [body, *[f"vh_{index} {net} 0 dc {value:.6f}"
                     for index, (net, value) in enumerate(zip(nets, held(crossings[0][1])))],
             *[f"hout_{index} out_{index} 0 vh_{index} 1" for index in targets],
             "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    control = []
    for run, (net, moment) in enumerate(crossings):
        index = nets.index(net)
        control += [f"alter vh_{held_index} dc = {value:.6f}" for held_index, value in enumerate(held(moment))]
        # every noise analysis adds two plots, the spectra and their integrals
        control += [f"noise v(out_{index}) vnin {SWEEP} 1", f"setplot noise{2 * run + 1}",
                    f"write {name}_{run}.raw", "op", f"print i(vh_{index})"]
    text = bench.simulate(name, "\n".join(lines), control)
    currents = [abs(value) for _, value in bench.printed(text, {f"i(vh_{index})" for index in targets})]
    if len(currents) != len(crossings):
        raise BenchError(f"{name} printed {len(currents)} slewing currents for {len(crossings)} crossings")
    return {crossing: (bench.folder / f"{name}_{run}.raw", current)
            for run, (crossing, current) in enumerate(zip(crossings, currents))}


def edge_noise(bench, name, body, nets, data, windows, instances):
    """Timing noise (s^2/Hz) of a block's edge: every net that switches in its windows counts."""
    switching = [(net, moment, slope) for net in nets for after, before in windows
                 for moment, slope in crossing(data["time"], data[f"v({net})"], bench.vdd / 2, after, before)]
    if not switching:
        raise BenchError(f"no net of {name} switches in its window")
    # a crossing inside two windows is simulated once and counted in both
    runs = held_noise_runs(bench, name, body, nets, data,
                           list(dict.fromkeys((net, moment) for net, moment, _ in switching)))

    total = None
    for net, moment, slope in switching:
        raw, current = runs[net, moment]
        vectors = noise.read_raw(raw)
        frequency = vectors["frequency"]
        white, slow = white_and_flicker(vectors, instances)
        window = (bench.vdd / 2) / slope
        part = noise.edge_timing(frequency, float(np.interp(np.log10(1 / window), np.log10(frequency), white)),
                                 slow, window, current, FREF)
        total = part if total is None else total + part
    return frequency, total, len(switching)


def reference_edges(bench, code, vlock):
    """ref_buffer and pfd in lock: the reset pulse and the timing noise of both."""
    period = 1 / FREF
    starts = [5e-9 + cycle * period for cycle in range(3)]
    stop = starts[-1] + 0.6 * period
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + 0.2e-9:.6e} {{vdd}}", f"{start + 0.5 * period:.6e} {{vdd}}",
                   f"{start + 0.5 * period + 0.2e-9:.6e} 0"]
    wave = " ".join(points)
    buffer_text, buffer_line, buffer_nets = place_open(bench, "xrefbuf", "ref_buffer", {})
    pfd_text, pfd_line, pfd_nets = place_open(bench, "xpfd", "pfd", {})
    lines = [buffer_text, pfd_text, "vsup vdd 0 {vdd}", "vstim vstim 0 {vdd}", bench.bias_gen(),
             f"vref ref_src 0 pwl({wave})", "rref ref_src ref_in 50", "cpad ref_in 0 200f",
             f"vfb fb_src 0 pwl({wave})", "rfb fb_src fb_in 50", "cfbpad fb_in 0 200f",
             "xfbbuf fb_in fb_clk vdd 0 ref_buffer", buffer_line, pfd_line, wire("ref_clk"), wire("fb_clk"),
             loop.code_drivers({"cp_en": 1, **loop.icp_bits(code)}),
             instance(bench.ports, "xcp", "charge_pump", ib="ib_cp", vctrl="vctrl"), f"vhold vctrl 0 {vlock:.5f}"]
    for net in ("up", "up_b", "dn", "dn_b"):
        lines.append(wire(net))
    body = "\n".join(lines)
    nets = list(dict.fromkeys(buffer_nets + pfd_nets))
    bench.simulate("edges", body, [f"tran 5p {stop:.6e} 0 5p",
                                   f"wrdata edges.dat {' '.join(f'v({net})' for net in nets)}"])
    data = measure.read_wrdata(bench.folder / "edges.dat")
    time = data["time"]
    half = bench.vdd / 2

    def last(net, edge, before=np.inf):
        moments = measure.crossings(time, data[f"v({net})"], half, edge)
        moments = moments[moments < before]
        if len(moments) == 0:
            raise BenchError(f"no {edge} edge of {net} in the edge run")
        return moments[-1]

    up_rise, dn_rise = last("up", "rise"), last("dn", "rise")
    up_fall, dn_fall = last("up", "fall"), last("dn", "fall")
    reset = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not 0 < reset < 0.5 * period:
        raise BenchError(f"up and dn overlap for {reset * 1e9:.3f} ns in lock")
    ref_in, ref_clk, fb_clk = last("ref_in", "rise"), last("ref_clk", "rise"), last("fb_clk", "rise")

    frequency, buffer_timing, _ = edge_noise(bench, "refbuf", body, buffer_nets, data,
                                             [(ref_in, ref_clk)], ("xrefbuf",))
    pfd_only = [net for net in pfd_nets if net not in ("ref_clk", "fb_clk")]
    _, pfd_timing, _ = edge_noise(bench, "pfd", body, pfd_only, data,
                                  [(ref_clk, up_rise), (fb_clk, dn_rise)], ("xpfd",))
    return frequency, reset, buffer_timing, pfd_timing


def divider_edges(bench, n):
    """prescaler and program_counter at N: the timing noise of the fb_clk edge."""
    f_out = n * FREF
    period = 1 / f_out
    stop = 3 / FREF
    cycles = int(stop / period) + 1
    points = ["0 0"]
    for cycle in range(cycles):
        start = cycle * period + 0.1e-9
        points += [f"{start:.6e} 0", f"{start + 50e-12:.6e} {{vdd}}", f"{start + 0.5 * period:.6e} {{vdd}}",
                   f"{start + 0.5 * period + 50e-12:.6e} 0"]
    swallow = n - 12
    # cp_en rises after eight clock periods, so the counter reaches its start state from any operating point
    enable = 1e-9 + 8 * period
    pre_text, pre_line, pre_nets = place_open(bench, "xpre", "prescaler", {"clk": "clk_i"})
    pc_text, pc_line, pc_nets = place_open(bench, "xpc", "program_counter", {})
    lines = [pre_text, pc_text, "vsup vdd 0 {vdd}", "vstim vstim 0 {vdd}",
             f"vclk clk_src 0 pwl({' '.join(points)})",
             "xclk1 clk_src 0 0 vstim vstim clk_b sky130_fd_sc_hd__inv_4",
             "xclk2 clk_b 0 0 vstim vstim clk_i sky130_fd_sc_hd__inv_8",
             "cload_i clk_i 0 200f", wire("clk_i"), wire("pre_out"), wire("mc"), wire("fb_clk"),
             pre_line, pc_line,
             loop.code_drivers({"ref_clk": 0, **{f"swallow{bit}": (swallow >> bit) & 1 for bit in range(3)}}),
             f"vcpen set_cp_en 0 pwl(0 {{vdd}} {enable:.4e} {{vdd}} {enable + 50e-12:.4e} 0)",
             "xinv_cp_en set_cp_en 0 0 vstim vstim cp_en sky130_fd_sc_hd__inv_1"]
    body = "\n".join(lines)
    nets = list(dict.fromkeys(pre_nets + pc_nets))
    bench.simulate("divider", body, [f"tran 5p {stop:.6e} 0 5p",
                                     f"wrdata divider.dat {' '.join(f'v({net})' for net in nets)}"])
    data = measure.read_wrdata(bench.folder / "divider.dat")
    time = data["time"]
    half = bench.vdd / 2
    fb_rises = measure.crossings(time, data["v(fb_clk)"], half, "rise")
    if len(fb_rises) < 2:
        raise BenchError("the divider gave fewer than two fb_clk edges")
    measured = 1 / np.mean(np.diff(fb_rises[-2:]))
    if abs(measured * n / f_out - 1) > 0.01:
        raise BenchError(f"the divider runs at {measured / 1e6:.3f} MHz, not {f_out / n / 1e6:.3f} MHz")
    t_out = fb_rises[-1]
    pre_rises = measure.crossings(time, data["v(pre_out)"], half, "rise")
    t_pre = pre_rises[pre_rises < t_out][-1]
    clock = np.concatenate([measure.crossings(time, data["v(clk_i)"], half, edge) for edge in ("rise", "fall")])
    t_clk = np.max(clock[clock < t_pre])
    pre_only = [net for net in pre_nets if net != "clk_i"]
    frequency, pre_timing, _ = edge_noise(bench, "prescaler", body, pre_only, data, [(t_clk, t_pre)], ("xpre",))
    pc_only = [net for net in pc_nets if net not in ("pre_out", "ref_clk")]
    _, pc_timing, _ = edge_noise(bench, "counter", body, pc_only, data, [(t_pre, t_out)], ("xpc",))
    return frequency, pre_timing + pc_timing


def other_bands(bench, levels, found, locked_band):
    """Bands of the other N, searched in lockstep after that of N = 16, and both gain presets of each."""
    vmid, vlo, vhi = levels
    codes = loop.band_searches(bench, vmid, [n * FREF for n in DIVIDES if n != JITTER_N], found)
    bands = {n: codes[n * FREF] for n in DIVIDES if n != JITTER_N}
    ends = sorted({(band, level, f"b{band}_{name}") for band in set(bands.values()) - {locked_band}
                   for level, name in ((vlo, "lo"), (vhi, "hi"))})
    return bands, loop.ring_frequencies(bench, ends)


def dividers(bench):
    """The divider's delay and its edge noise, one after the other, as both decks are named divider."""
    return loop.divider_delay(bench, JITTER_N * FREF), divider_edges(bench, JITTER_N)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder when run by hand")
    args = parser.parse_args()

    header, folder, netlist, vdd = loop.run_setting(args.corner, args.dir or ROOT / "build" / "model" / str(args.corner),
                                                    CELLS)
    folder = Path(folder)
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "")
    cells = loop.cell_library(netlist, [])
    bench = ModelBench(header, loop.library_text(cells, CELLS) + "\n" + loop.top_level(), folder, vdd)

    with loop.beside() as side:
        # filter and dividers, which need no band, beside the band search of N = 16
        filter_run = side.submit(loop.filter_values, bench)
        dividers_run = side.submit(dividers, bench)
        setup = locked_table(bench, side)
        vmid, vlo, vhi = setup.levels
        grid, row, vlock, locked_code = setup.grid, setup.row, setup.vlock, setup.locked_code

        # runs at the lock point beside the ring noise
        pump_run = side.submit(loop.pump_figures, bench, vlock, locked_code)
        pump_noise_run = side.submit(pump_noise, bench, locked_code, vlock)
        filter_noise_run = side.submit(filter_noise, bench, locked_code, vlock)
        edges_run = side.submit(reference_edges, bench, locked_code, vlock)
        ring_part = ring_noise(bench, setup.locked_band, vlock, float(np.interp(vlock, grid, row)))

        other = setup.others.result()
        filter_rc = filter_run.result()
        delay, (divider_f, divider_timing) = dividers_run.result()
        pump = pump_run.result()
        pump_f, (pump_white, pump_slow) = pump_noise_run.result()
        filter_f, filter_voltage = filter_noise_run.result()
        edge_f, reset, buffer_timing, pfd_timing = edges_run.result()

    # band, pump code and gain at every N
    settings, rows = loop_settings(setup, *other, pump)
    locked = settings[JITTER_N]
    params = loop.model_params(vdd, setup.levels, (grid, row), (locked["band"], locked["code"]), pump, filter_rc,
                               delay)
    params.ring = loop_model.Ring(grid, rows)
    r, c1, c2 = filter_rc
    print(f"vmid = {vmid:.4f}")
    print(f"vlo = {vlo:.4f}")
    print(f"vhi = {vhi:.4f}")
    print(f"filter_r_kohm = {r / 1e3:.2f}")
    print(f"filter_c1_pf = {c1 * 1e12:.2f}")
    print(f"filter_c2_pf = {c2 * 1e12:.3f}")
    print(f"icp_up_ua = {pump[0] * 1e6:.2f}")
    print(f"icp_down_ua = {pump[1] * 1e6:.2f}")
    print(f"pump_offset_ps = {pump[2] * 1e12:.2f}")
    print(f"pfd_reset_ps = {pump[3] * 1e12:.1f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"bands_measured = {len(setup.at_vmid)}")

    # loop dynamics over N
    for n, state in settings.items():
        state["bandwidth"], state["margin"], _ = loop_response.loop_figures(
            state["icp"], state["kvco"], n, r, c1, c2, FREF)
    cold = cold_starts(folder / "logic", params, corner)
    for n, state in settings.items():
        print(f"n{n}_band = {state['band']}")
        print(f"n{n}_gain_counts = {state['difference']}")
        print(f"n{n}_icp_code = {state['code']}")
        print(f"n{n}_icp_ua = {state['icp'] * 1e6:.2f}")
        print(f"n{n}_vlock = {state['vlock']:.4f}")
        print(f"n{n}_kvco_mhz_per_v = {state['kvco'] / 1e6:.1f}")
        print(f"n{n}_bandwidth_mhz = {state['bandwidth'] / 1e6:.3f}")
        print(f"n{n}_phase_margin_deg = {state['margin']:.1f}")
        print(f"n{n}_loop_gain_pct = {100 * state['gain_error']:+.1f}")
        print(f"n{n}_lock_us = {cold[n]['lock_us']:.2f}")
        print(f"n{n}_lock_band = {cold[n]['band']}")
        print(f"n{n}_lock_icp_code = {cold[n]['icp']}")
    low, high = stretch_window("bandwidth")
    bandwidth = worst_inside([state["bandwidth"] / 1e6 for state in settings.values()], low, high)
    print(f"bandwidth_mhz = {bandwidth:.3f}")
    print(f"phase_margin_deg = {min(state['margin'] for state in settings.values()):.1f}")
    print(f"loop_gain_pct = {100 * max((state['gain_error'] for state in settings.values()), key=abs):.1f}")
    print(f"lock_us = {max(figures['lock_us'] for figures in cold.values()):.2f}")

    # free-running ring at the lock point of N = 16
    f = ring_part["frequency"]
    carrier = (REFERENCE_CARRIER / ring_part["f_ring"]) ** 2
    ring_free = (ring_part["folded"] + ring_part["close"]) * carrier
    at_offset = float(10 ** np.interp(np.log10(OFFSET), np.log10(f), np.log10(ring_free)))
    print(f"ring_noise_dbc = {noise.dbc(at_offset):.2f}")
    share = ring_part["close"] / (ring_part["folded"] + ring_part["close"])
    print(f"ring_upconverted_share_pct = {100 * np.interp(np.log10(OFFSET), np.log10(f), share):.1f}")

    # other sources at their locked bias, each shaped by the loop
    f_out = JITTER_N * FREF
    state = settings[JITTER_N]
    gain = loop_response.open_loop(f, state["icp"], state["kvco"], JITTER_N, r, c1, c2, FREF)
    for other in (pump_f, filter_f, edge_f, divider_f):
        if len(other) != len(f) or not np.allclose(other, f):
            raise BenchError("noise runs do not share one frequency grid")
    duty = reset * FREF
    pump_current_noise = duty * pump_white + duty ** 2 * pump_slow

    sources = {
        "ring": ring_free * loop_response.ring_transfer(gain),
        "pump": 0.5 * pump_current_noise * loop_response.pump_transfer(f, gain, state["kvco"], r, c1, c2),
        "filter": 0.5 * filter_voltage * loop_response.control_transfer(f, gain, state["kvco"]),
        "pfd": 0.5 * pfd_timing * loop_response.timing_transfer(gain, f_out),
        "dividers": 0.5 * divider_timing * loop_response.timing_transfer(gain, f_out),
        "ref_buffer": 0.5 * buffer_timing * loop_response.timing_transfer(gain, f_out),
    }
    jitters = {name: noise.integrated_jitter(f, level, f_out) for name, level in sources.items()}
    total = noise.integrated_jitter(f, sum(sources.values()), f_out)
    print(f"reset_pulse_ns = {reset * 1e9:.3f}")
    for name, value in jitters.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"jitter_ps = {total * 1e12:.3f}")

    with open(bench.folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "ring_free", *sources])
        for index, frequency in enumerate(f):
            writer.writerow([f"{frequency:.6e}", f"{ring_free[index]:.6e}",
                             *[f"{level[index]:.6e}" for level in sources.values()]])

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(item.ru_utime + item.ru_stime for item in usage) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic_bench.BenchError, measure.MeasureError, noise.NoiseError,
            loop_response.LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
