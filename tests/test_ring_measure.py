import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from ring_measure import (RingMeasureError, band_overlaps, band_steps, bands_covering, bands_rising,  # noqa: E402
                          judged_bands, peak_to_peak, settled_frequency, tuning_table, worst_overlap)

MHZ = 1e6


def geometric_bands(first=400 * MHZ, step=1.05, fine=1.12, bands=32):
    """Bands a factor step apart, each spanning a factor fine over the window."""
    f_low = first * step ** np.arange(bands)
    return f_low, f_low * fine


def test_overlap_known_answer():
    f_low, f_high = geometric_bands()
    expected = (1.12 - 1.05) / (0.5 * (1.12 + 1.05))
    overlaps = band_overlaps(f_low, f_high)
    assert all(value == pytest.approx(expected) for value in overlaps.values())
    assert expected == pytest.approx(0.0645, abs=1e-4)


def test_judged_pairs_reach_into_the_span():
    f_low, f_high = geometric_bands()
    judged = judged_bands(f_low, f_high)
    assert f_low[judged[0]] <= 800 * MHZ and f_high[judged[0]] >= 600 * MHZ
    assert f_high[judged[0] - 1] < 600 * MHZ
    assert f_low[judged[-1] + 1] > 800 * MHZ
    assert sorted(band_overlaps(f_low, f_high)) == list(range(judged[0] - 1, judged[-1] + 1))


def test_pair_outside_the_span_is_not_judged():
    f_low, f_high = geometric_bands()
    f_high[0] = f_low[1] * 0.99
    f_high[-2] = f_low[-1] * 0.99
    band, overlap = worst_overlap(f_low, f_high)
    assert overlap == pytest.approx((1.12 - 1.05) / (0.5 * (1.12 + 1.05)))


@pytest.mark.parametrize("narrow, wide", [(8, 9), (9, 8)])
def test_worst_pair_either_order(narrow, wide):
    f_low, f_high = geometric_bands()
    judged = judged_bands(f_low, f_high)
    assert narrow in judged and wide in judged
    f_high[narrow] = f_low[narrow + 1] * 1.01
    f_high[wide] = f_low[wide + 1] * 1.03
    band, overlap = worst_overlap(f_low, f_high)
    assert band == narrow
    assert overlap == pytest.approx(0.01 / 1.005, rel=1e-6)


def test_gap_gives_negative_overlap():
    f_low, f_high = geometric_bands()
    f_high[8] = f_low[9] * 0.98
    band, overlap = worst_overlap(f_low, f_high)
    assert band == 8
    assert overlap == pytest.approx(-0.02 / 0.99, rel=1e-6)


def test_bands_covering_800():
    f_low, f_high = geometric_bands()
    lowest, highest = bands_covering(f_low, f_high, 800 * MHZ)
    assert f_high[lowest] >= 800 * MHZ > f_high[lowest - 1]
    assert f_low[highest] <= 800 * MHZ < f_low[highest + 1]
    assert bands_covering(f_low, f_high, 100 * MHZ) is None


@pytest.mark.parametrize("garble", ["short", "nan", "falling", "flat", "zero", "text"])
def test_garbled_table_fails(garble):
    f_low, f_high = (list(values) for values in geometric_bands())
    if garble == "short":
        f_high = f_high[:-1]
    elif garble == "nan":
        f_low[5] = float("nan")
    elif garble == "falling":
        f_low[5], f_high[5] = f_high[5], f_low[5]
    elif garble == "flat":
        f_high[5] = f_low[5]
    elif garble == "zero":
        f_low[0] = 0.0
    else:
        f_low[3] = "fast"
    with pytest.raises(RingMeasureError):
        tuning_table(f_low, f_high)
    with pytest.raises(RingMeasureError):
        worst_overlap(f_low, f_high)


def test_no_band_in_the_span_fails():
    f_low, f_high = geometric_bands(first=1000 * MHZ)
    with pytest.raises(RingMeasureError):
        worst_overlap(f_low, f_high)


def test_settled_frequency_known_answer():
    edges = 0.3e-9 + np.arange(40) * 1.25e-9
    assert settled_frequency(edges, 12e-9, 25e-9) == pytest.approx(800 * MHZ)
    assert settled_frequency(edges, 12e-9, 25e-9) != pytest.approx(400 * MHZ)


def test_drifting_ring_fails():
    periods = np.linspace(1.30e-9, 1.20e-9, 30)
    edges = np.cumsum(periods)
    with pytest.raises(RingMeasureError):
        settled_frequency(edges, 12e-9, 25e-9)


@pytest.mark.parametrize("edges", [[], [13e-9, 20e-9], [13e-9, 14e-9, np.nan, 16e-9],
                                   [13e-9, 15e-9, 14e-9, 16e-9]])
def test_stopped_or_garbled_ring_fails(edges):
    with pytest.raises(RingMeasureError):
        settled_frequency(edges, 12e-9, 25e-9)


def test_peak_to_peak():
    t = np.linspace(0, 25e-9, 2501)
    v = 1.0 + 0.2 * np.sin(2 * np.pi * 800 * MHZ * t)
    v[t < 12e-9] = 1.8
    assert peak_to_peak(t, v, 12e-9, 25e-9) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(RingMeasureError):
        peak_to_peak(t, v[:-1], 12e-9, 25e-9)
    with pytest.raises(RingMeasureError):
        peak_to_peak(t, v, 30e-9, 40e-9)


def test_bands_rising_on_ordered_bands():
    f_low, f_high = geometric_bands()
    rising, k, step = bands_rising(f_low, f_high)
    assert rising == 1
    assert step == pytest.approx(0.05)
    assert band_steps(f_low, f_high).shape == (31, 2)


@pytest.mark.parametrize("end", [0, 1])
def test_one_band_out_of_order(end):
    """Band 24 runs below band 23 at one end of the window only, as code 24 once did at ss_hot."""
    f_low, f_high = geometric_bands()
    ends = [f_low, f_high]
    ends[end][24] = ends[end][23] * 0.99
    rising, k, step = bands_rising(f_low, f_high)
    assert rising == 0
    assert k == 23
    assert step == pytest.approx(-0.01)


def test_equal_neighbours_are_not_rising():
    f_low, f_high = geometric_bands()
    f_low[10] = f_low[9]
    assert bands_rising(f_low, f_high)[0] == 0
