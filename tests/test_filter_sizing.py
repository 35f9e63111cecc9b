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


def test_pump_dac_current():
    assert filter_sizing.pump_current(0) == pytest.approx(5e-6)
    assert filter_sizing.pump_current(19) == pytest.approx(24e-6)
    assert filter_sizing.pump_current(31) == pytest.approx(36e-6)
    with pytest.raises(ValueError):
        filter_sizing.pump_current(32)


def test_gain_target_picks_code_nineteen_at_the_design_gain():
    target = filter_sizing.gain_target()
    assert target == 184
    assert filter_sizing.icp_code(508e6, 0.1887, 16, target) == 19


def test_icp_code_follows_the_gain():
    target = filter_sizing.gain_target()
    low = filter_sizing.icp_code(370e6, 0.1887, 16, target)
    high = filter_sizing.icp_code(762e6, 0.1887, 16, target)
    assert high < 19 < low
    assert filter_sizing.icp_code(100e6, 0.1887, 16, target) == 31
    assert filter_sizing.icp_code(5e9, 0.1887, 16, target) == 0
    with pytest.raises(ValueError):
        filter_sizing.icp_code(-100e6, 0.1887, 16, target)


def test_count_span_of_the_design_point():
    # 508 MHz/V over 0.1887 V at N = 16 is 6 MHz of fb_clk, 7.67 counts in 64 cycles
    assert filter_sizing.count_span(508e6, 0.1887, 16) == pytest.approx(7.669, rel=1e-3)
