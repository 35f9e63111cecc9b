"""Figures of the pump bench: net charge per cycle, zero-charge offset, PFD reset width and FM spurs."""

import math

import numpy as np


class PumpMeasureError(ValueError):
    pass


def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise PumpMeasureError("time and value must be equal one-dimensional series")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise PumpMeasureError("series holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise PumpMeasureError("time runs backwards")
    return t, y


def integrate(t, y, t0, t1):
    """Integral of y over [t0, t1], the ends interpolated."""
    t, y = _series(t, y)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise PumpMeasureError(f"window {t0:.4e} to {t1:.4e} s lies outside the run")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def zero_charge_offset(skews, charges):
    """Skew (t_fb - t_ref) of zero net charge, and the slope of the straight-line fit.

    The zero is interpolated between the two neighbouring skews whose charges straddle it, because
    the charge is not a straight line over a few hundred picoseconds at every corner. A zero outside
    the skews is extrapolated from the fit.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.size < 2 or np.ptp(skews) == 0:
        raise PumpMeasureError("need charges at two or more different skews")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise PumpMeasureError("skew or charge is not a number")
    slope, intercept = np.polyfit(skews, charges, 1)

    # a late feedback edge must pump up; anything else is a broken detector or pump
    if slope <= 0:
        raise PumpMeasureError(f"charge falls as feedback gets later (slope {slope:.3e} A)")
    order = np.argsort(skews)
    x, y = skews[order], charges[order]
    for k in range(len(x) - 1):
        if y[k] <= 0 <= y[k + 1] and y[k + 1] > y[k]:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])), float(slope)
    return float(-intercept / slope), float(slope)


def low_pulse_widths(t, v, level):
    """Widths of the pulses where v dips below level, whole pulses only."""
    t, v = _series(t, v)
    below = v < level
    change = np.flatnonzero(below[1:] != below[:-1])
    times = []
    for index in change:
        v0, v1 = v[index], v[index + 1]
        times.append((t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0), bool(below[index + 1])))
    widths = []
    start = None
    for time, falling in times:
        if falling:
            start = time
        elif start is not None:
            widths.append(time - start)
            start = None
    return np.array(widths)


def harmonic_amplitudes(t, v, fref, t0, cycles, harmonics):
    """Peak amplitude of the first harmonics of v over whole reference cycles from t0, linear drift removed."""
    t, v = _series(t, v)
    if cycles < 1 or harmonics < 1:
        raise PumpMeasureError("need at least one cycle and one harmonic")
    t1 = t0 + cycles / fref
    if not t[0] <= t0 < t1 <= t[-1]:
        raise PumpMeasureError("analysis window lies outside the run")
    points = 2000 * cycles
    grid = t0 + (np.arange(points) + 0.5) * (t1 - t0) / points
    wave = np.interp(grid, t, v)

    # a slow drift is a residual net charge, not ripple; take out the straight line through whole cycles
    ends = [integrate(t, v, t0 + k / fref, t0 + (k + 1) / fref) * fref for k in range(cycles)]
    if cycles > 1:
        slope = np.polyfit(np.arange(cycles), ends, 1)[0] * fref
        wave = wave - slope * (grid - 0.5 * (t0 + t1))
    amplitudes = []
    for k in range(1, harmonics + 1):
        phasor = np.mean(wave * np.exp(-2j * np.pi * k * fref * (grid - t0)))
        amplitudes.append(2 * abs(phasor))
    return np.array(amplitudes)


def fm_spur_dbc(amplitude, kvco, harmonic, fref):
    """Sideband of a sine on vctrl at harmonic x fref, narrowband FM: 20 log10(Kvco A / (2 k fref))."""
    if amplitude < 0 or kvco <= 0 or harmonic < 1 or fref <= 0:
        raise PumpMeasureError("spur needs a positive gain, harmonic and reference")
    beta = kvco * amplitude / (harmonic * fref)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def worst_spur(amplitudes, kvco, fref):
    """Largest sideband over the harmonics, and which harmonic gives it."""
    levels = [fm_spur_dbc(a, kvco, k + 1, fref) for k, a in enumerate(amplitudes)]
    if not levels:
        raise PumpMeasureError("no harmonics")
    worst = int(np.argmax(levels))
    return levels[worst], worst + 1
