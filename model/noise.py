"""Phase noise and jitter from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure here is an estimate. The ring follows the impulse sensitivity function
(ISF) of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators" (IEEE JSSC, 1998, sections III and IV), with the device noise taken from
.noise at a few operating points along the cycle.
"""

import numpy as np

MOSFET_MECHANISMS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                     "rd", "rg", "rs"}


class NoiseError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} is not an ngspice ASCII raw file") from None
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path} holds a complex plot")
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count]]
    if len(names) != count or lines[index + 1 + count].strip() != "Values:":
        raise NoiseError(f"{path} has a garbled variable list")

    values = []
    for line in lines[index + 2 + count:]:
        fields = line.split()
        if fields:
            values.append(fields[-1])
    if len(values) != count * points or points < 1:
        raise NoiseError(f"{path} holds {len(values)} values for {count} vectors of {points} points")
    try:
        table = np.array(values, dtype=float).reshape(points, count)
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def device_noise(vectors, instances):
    """Output noise power of every device under the given instances, total and flicker.

    Returns {device: (total, flicker)} in output units squared per hertz, with the
    device named by its first two levels (xring.xma1), so a kit resistor's pieces add up.
    """
    totals = {}
    flicker = {}
    for name, density in vectors.items():
        if name.startswith("onoise."):
            path, _, mechanism = name[len("onoise."):].rpartition(".")
            if mechanism not in MOSFET_MECHANISMS:
                path, mechanism = name[len("onoise."):], ""
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            path = name[len("onoise_"):]
            mechanism = ""
            for suffix in ("_1overf", "_thermal"):
                if path.endswith(suffix):
                    path, mechanism = path[:-len(suffix)], suffix[1:]
        else:
            continue
        levels = path.split(".")[1:]
        if len(levels) < 2 or levels[0] not in instances:
            continue
        device = ".".join(levels[:2])
        power = np.asarray(density, dtype=float) ** 2
        if mechanism == "":
            totals[device] = totals.get(device, 0.0) + power
        elif mechanism == "1overf":
            flicker[device] = flicker.get(device, 0.0) + power
    if not totals:
        raise NoiseError(f"no device noise under {', '.join(sorted(instances))}")
    return {device: (total, flicker.get(device, np.zeros_like(total))) for device, total in totals.items()}


def kick_phases(edges, kicks, before=4, settle=4, after=3):
    """Phase step (rad, positive when the edges move earlier) that each kick leaves.

    The edges before each kick are fitted with a line and extended past it, and the
    step is the mean lead of the edges from settle cycles after the kick onward.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or len(edges) < before + settle + after or np.any(np.diff(edges) <= 0):
        raise NoiseError("kick phases need increasing edges around every kick")
    steps = []
    for kick in kicks:
        first_after = int(np.searchsorted(edges, kick))
        if first_after < before or first_after + settle + after > len(edges):
            raise NoiseError(f"kick at {kick:.4e} s has too few edges around it")
        index = np.arange(first_after - before, first_after)
        slope, offset = np.polyfit(index, edges[index], 1)
        later = np.arange(first_after + settle, first_after + settle + after)
        lead = np.mean(slope * later + offset - edges[later])
        steps.append(2 * np.pi * lead / slope)
    return np.array(steps)


def ring_noise(f, points, carrier):
    """Upconverted and folded parts of a free-running ring's L(f), in 1/Hz.

    points holds, for every operating point along the cycle, {device: (total, flicker,
    sign)}: the power each device puts on dphi/dt (rad^2/s^2/Hz, one-sided) and the sign
    of its DC transfer there. Noise near the offset is slow against the cycle, so each
    device's transfers add in amplitude over the cycle first (the ISF's DC term). White
    noise near the harmonics folds down through the rest of the ISF, which is the power
    over the cycle less that DC term, taken at the carrier where slow bias paths are shut.
    """
    f = np.asarray(f, dtype=float)
    if not points:
        raise NoiseError("ring noise needs operating points")
    if not f[0] < carrier <= f[-1]:
        raise NoiseError("the noise sweep must reach the carrier")
    devices = set(points[0])
    if any(set(point) != devices for point in points):
        raise NoiseError("operating points do not list the same devices")
    close = np.zeros_like(f)
    folded = 0.0
    for device in devices:
        amplitude = np.zeros_like(f)
        power = 0.0
        white_amplitude = 0.0
        for point in points:
            total, slow, sign = point[device]
            amplitude += sign * np.sqrt(total) / len(points)
            white = float(np.interp(np.log10(carrier), np.log10(f), np.clip(total - slow, 0, None)))
            power += white / len(points)
            white_amplitude += sign * np.sqrt(white) / len(points)
        close += amplitude ** 2
        folded += max(power - white_amplitude ** 2, 0.0)
    scale = 2 * (2 * np.pi * f) ** 2
    return folded / scale, close / scale


def edge_timing(f, white, flicker, window, current, rate):
    """One-sided timing noise (s^2/Hz) of a node that slews through its threshold.

    The node takes window seconds from its rail to the threshold, charged by current.
    White noise charge over the window gives each edge an independent error, sampled at
    rate; slow noise moves the edge by its current times window / current.
    """
    if not (window > 0 and rate > 0 and current != 0):
        raise NoiseError("edge timing needs a positive window, rate and a slewing current")
    scale = (window / current) ** 2
    return scale * (white / (rate * window) + np.asarray(flicker, dtype=float) * np.ones_like(f))


def integrated_jitter(f, phase_noise, f_out, low=10e3, high=25e6):
    """rms jitter (s) of an SSB phase noise L(f) (1/Hz) integrated over low to high."""
    f = np.asarray(f, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if f.shape != phase_noise.shape or f[0] > low or f[-1] < high:
        raise NoiseError("phase noise must span the integration band")
    if np.any(phase_noise < 0) or not np.all(np.isfinite(phase_noise)):
        raise NoiseError("phase noise must be finite and not negative")
    band = np.logspace(np.log10(low), np.log10(high), 2000)
    level = 10 ** np.interp(np.log10(band), np.log10(f), np.log10(np.maximum(phase_noise, 1e-300)))
    variance = np.sum((level[1:] + level[:-1]) / 2 * np.diff(band)) * 2
    return float(np.sqrt(variance) / (2 * np.pi * f_out))


def dbc(phase_noise):
    return 10 * np.log10(np.asarray(phase_noise, dtype=float))


def fit_isf(phases, values, order):
    """Fourier coefficients (c0, a1, b1, ... ) of an ISF sampled at scattered phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 2 * order + 2:
        raise NoiseError(f"an ISF of order {order} needs {2 * order + 2} samples at least")
    basis = _fourier_basis(phases, order)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    order = (len(coefficients) - 1) // 2
    return _fourier_basis(np.atleast_1d(np.asarray(phases, dtype=float)), order) @ coefficients


def _fourier_basis(phases, order):
    columns = [np.ones_like(phases)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
    return np.stack(columns, axis=1)
