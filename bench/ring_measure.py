"""Band table arithmetic of the ring bench."""

import numpy as np

SPAN = (600e6, 800e6)
SETTLE_TOLERANCE = 0.01


class RingMeasureError(Exception):
    pass


def tuning_table(f_low, f_high, bands=32):
    """Frequencies at both ends of the vctrl window as arrays, checked band by band.

    Every band must have a positive, finite frequency at both ends and run faster at
    the top of the window than at the bottom.
    """
    try:
        f_low = np.asarray(f_low, dtype=float)
        f_high = np.asarray(f_high, dtype=float)
    except (TypeError, ValueError):
        raise RingMeasureError("band frequencies must be numbers") from None
    if f_low.shape != (bands,) or f_high.shape != (bands,):
        raise RingMeasureError(f"{bands} frequencies are needed at each end of the window")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise RingMeasureError("a band frequency is not finite")
    if np.any(f_low <= 0) or np.any(f_high <= 0):
        raise RingMeasureError("a band frequency is not positive")
    falling = np.flatnonzero(f_high <= f_low)
    if len(falling):
        raise RingMeasureError("frequency does not rise over the vctrl window in band "
                               + ", ".join(f"{k} ({f_low[k] / 1e6:.1f} to {f_high[k] / 1e6:.1f} MHz)"
                                           for k in falling))
    return f_low, f_high


def judged_bands(f_low, f_high, span=SPAN):
    """Bands whose span from f_low to f_high meets the frequency span given."""
    f_low, f_high = tuning_table(f_low, f_high, len(f_low))
    return [k for k in range(len(f_low)) if f_low[k] <= span[1] and f_high[k] >= span[0]]


def band_overlaps(f_low, f_high, span=SPAN):
    """Overlap of each judged pair of adjacent bands, as a share of the frequency where they meet.

    For bands k and k + 1 the overlap is (f_high[k] - f_low[k + 1]) / f_meet, with f_meet
    the mean of those two frequencies, so a gap between the bands is negative. A pair is
    judged when either band meets the span. Returns {k: overlap} for the judged pairs.
    """
    f_low, f_high = tuning_table(f_low, f_high, len(f_low))
    judged = set(judged_bands(f_low, f_high, span))
    overlaps = {}
    for k in range(len(f_low) - 1):
        if k in judged or k + 1 in judged:
            meet = 0.5 * (f_high[k] + f_low[k + 1])
            overlaps[k] = float((f_high[k] - f_low[k + 1]) / meet)
    if not overlaps:
        raise RingMeasureError(f"no pair of adjacent bands reaches into {span[0] / 1e6:.0f} to "
                               f"{span[1] / 1e6:.0f} MHz")
    return overlaps


def worst_overlap(f_low, f_high, span=SPAN):
    """The judged pair with the least overlap, as (k, overlap) for bands k and k + 1."""
    overlaps = band_overlaps(f_low, f_high, span)
    k = min(overlaps, key=lambda pair: (overlaps[pair], pair))
    return k, overlaps[k]


def bands_covering(f_low, f_high, frequency):
    """Lowest and highest band whose window span holds the frequency, or None where none does."""
    f_low, f_high = tuning_table(f_low, f_high, len(f_low))
    covering = np.flatnonzero((f_low <= frequency) & (f_high >= frequency))
    if not len(covering):
        return None
    return int(covering[0]), int(covering[-1])


def band_steps(f_low, f_high):
    """Step from each band to the next at both ends of the window, as a share of the lower band's frequency.

    Returns an array of shape (bands - 1, 2): row k holds (f[k + 1] - f[k]) / f[k] at the low
    end and at the high end of the window.
    """
    f_low, f_high = tuning_table(f_low, f_high, len(f_low))
    ends = np.stack([f_low, f_high], axis=1)
    return (ends[1:] - ends[:-1]) / ends[:-1]


def bands_rising(f_low, f_high):
    """1 when every band k + 1 runs faster than band k at both ends of the window, else 0.

    The band walk of the loop, quad and buffer benches reaches the controller's code only
    while this holds. Returns (rising, k, step) with (k, step) the least step of band_steps,
    from band k to band k + 1.
    """
    steps = band_steps(f_low, f_high)
    k = int(np.argmin(steps.min(axis=1)))
    step = float(steps[k].min())
    return int(bool(np.all(steps > 0))), k, step


def settled_frequency(edges, t0, t1, tolerance=SETTLE_TOLERANCE):
    """Mean frequency of the rising edges within [t0, t1], whose first and last period must agree.

    A ring that starts late or still drifts in the window would otherwise give a mean
    that is not its own frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise RingMeasureError("edges must be finite and increasing")
    if not t1 > t0:
        raise RingMeasureError("the window must end after it starts")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if len(inside) < 3:
        raise RingMeasureError(f"the ring gave {len(inside)} edges from {t0 * 1e9:.2f} to "
                               f"{t1 * 1e9:.2f} ns, three at least are needed")
    periods = np.diff(inside)
    mean = float((len(inside) - 1) / (inside[-1] - inside[0]))
    if abs(periods[-1] - periods[0]) > tolerance * periods.mean():
        raise RingMeasureError(f"the ring's period moves from {periods[0] * 1e12:.1f} to "
                               f"{periods[-1] * 1e12:.1f} ps within the window")
    return mean


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise RingMeasureError("time and value must be 1-D of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RingMeasureError("waveform holds a value that is not finite")
    inside = v[(t >= t0) & (t <= t1)]
    if len(inside) < 2:
        raise RingMeasureError(f"no samples from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns")
    return float(inside.max() - inside.min())
