"""Continuous-time transfer functions of the locked loop.

The pump is taken as a continuous current Icp / 2 pi per radian of phase error, and
its sampling at the reference is kept as a delay of half a reference period.
"""

import numpy as np


class LoopError(Exception):
    pass


def frequency_grid(low=1e3, high=1e9, per_decade=200):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(round(decades * per_decade)) + 1)


def filter_impedance(f, r, c1, c2):
    """R in series with C1, C2 across both."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def fit_filter(f, z):
    """R, C1 and C2 of a measured filter impedance.

    C2 comes from the top decade, where C1 is shorted through R, and C1 + C2 from
    the bottom decade. R is then the real part of the branch left after C2 is taken off.
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 20:
        raise LoopError("filter fit needs twenty or more impedance points")
    if np.any(np.diff(f) <= 0) or f[-1] < 1000 * f[0]:
        raise LoopError("filter fit needs increasing frequencies over three decades")
    omega = 2 * np.pi * f
    capacitance = -1 / (omega * np.imag(z))
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise LoopError("filter impedance is not capacitive")

    total = float(np.median(capacitance[f <= f[0] * 10]))
    c2 = float(np.median(capacitance[f >= f[-1] / 10]))
    c1 = total - c2
    if c1 <= 0:
        raise LoopError("filter shows no series capacitor")
    branch = 1 / (1 / z - 1j * omega * c2)
    middle = (f > f[0] * 10) & (f < f[-1] / 10)
    r = float(np.median(np.real(branch[middle])))
    if not r > 0:
        raise LoopError("filter shows no series resistor")
    return r, c1, c2


def open_loop(f, icp, kvco, n, r, c1, c2, fref):
    """G = (Icp / 2 pi) Z (2 pi Kvco / s) / N, with the pump's half-period delay. Kvco in Hz/V."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    delay = np.exp(-s / (2 * fref))
    return icp / (2 * np.pi) * filter_impedance(f, r, c1, c2) * 2 * np.pi * kvco / s / n * delay


def loop_figures(icp, kvco, n, r, c1, c2, fref):
    """Closed-loop -3 dB bandwidth and phase margin."""
    if not (icp > 0 and kvco > 0 and n > 0):
        raise LoopError("pump current, oscillator gain and N must be positive")
    f = frequency_grid(1e4, fref / 2, 400)
    gain = open_loop(f, icp, kvco, n, r, c1, c2, fref)
    closed = np.abs(gain / (1 + gain))
    below = np.flatnonzero(closed < 1 / np.sqrt(2))
    crossing = np.flatnonzero(np.abs(gain) < 1)
    if len(below) == 0 or below[0] == 0 or len(crossing) == 0 or crossing[0] == 0:
        raise LoopError("loop does not cross over below half the reference")

    def between(index, values, level):
        low, high = np.log10(f[index - 1]), np.log10(f[index])
        fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
        return 10 ** (low + fraction * (high - low))

    bandwidth = between(below[0], 20 * np.log10(closed), -10 * np.log10(2))
    crossover = between(crossing[0], 20 * np.log10(np.abs(gain)), 0.0)
    phase = np.angle(open_loop(crossover, icp, kvco, n, r, c1, c2, fref), deg=True)
    return float(bandwidth), float(180 + phase), float(crossover)


def ring_transfer(gain):
    """Free-running ring phase to output phase."""
    return np.abs(1 / (1 + gain)) ** 2


def timing_transfer(gain, f_out):
    """Timing noise at the PFD inputs (s) to output phase (rad)."""
    return np.abs(2 * np.pi * f_out * gain / (1 + gain)) ** 2


def pump_transfer(f, gain, kvco, r, c1, c2):
    """Noise current into vctrl (A) to output phase (rad)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return np.abs(filter_impedance(f, r, c1, c2) * 2 * np.pi * kvco / s / (1 + gain)) ** 2


def control_transfer(f, gain, kvco):
    """Open-circuit noise voltage on vctrl (V) to output phase (rad)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return np.abs(2 * np.pi * kvco / s / (1 + gain)) ** 2
