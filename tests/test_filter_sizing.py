import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import filter_sizing  # noqa: E402


def test_plan_filter_gives_two_megahertz():
    # R 20 kohm, C1 16 pF, C2 1 pF, 50 uA, 140 MHz/V at N = 16 is the plan's first estimate
    bandwidth, margin = filter_sizing.loop_figures(50e-6, 140e6, 16, 20e3, 16e-12, 1e-12)
    assert bandwidth == pytest.approx(2.05e6, rel=0.03)
    assert 55 < margin < 65


def test_bandwidth_follows_pump_current():
    low, _ = filter_sizing.loop_figures(25e-6, 140e6, 16, 20e3, 16e-12, 1e-12)
    high, _ = filter_sizing.loop_figures(100e-6, 140e6, 16, 20e3, 16e-12, 1e-12)
    assert high > 2.5 * low


def test_sizing_meets_its_bandwidth():
    r, c1, c2, bandwidth, margin = filter_sizing.size(25e-6, 456e6, 16, 2.0e6)
    assert bandwidth == pytest.approx(2.0e6, rel=0.01)
    assert c1 == pytest.approx(filter_sizing.RATIO * c2)
    assert margin > 55
    again, _ = filter_sizing.loop_figures(25e-6, 456e6, 16, r, c1, c2)
    assert again == pytest.approx(bandwidth)


def test_larger_gain_needs_smaller_resistor():
    small = filter_sizing.size(25e-6, 200e6, 16, 2.0e6)
    large = filter_sizing.size(25e-6, 400e6, 16, 2.0e6)
    assert large[0] < small[0]
