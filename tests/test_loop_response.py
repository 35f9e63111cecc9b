import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import filter_sizing  # noqa: E402
import loop_response  # noqa: E402


def test_filter_fit_recovers_its_parts():
    f = loop_response.frequency_grid(1e3, 1e9, 20)
    z = loop_response.filter_impedance(f, 18e3, 20e-12, 1.2e-12)
    r, c1, c2 = loop_response.fit_filter(f, z)
    assert r == pytest.approx(18e3, rel=0.01)
    assert c1 == pytest.approx(20e-12, rel=0.01)
    assert c2 == pytest.approx(1.2e-12, rel=0.02)


def test_filter_fit_refuses_a_resistor_and_a_short_sweep():
    f = loop_response.frequency_grid(1e3, 1e9, 20)
    with pytest.raises(loop_response.LoopError):
        loop_response.fit_filter(f, np.full(len(f), 1e3 + 0j))
    with pytest.raises(loop_response.LoopError):
        loop_response.fit_filter(f[:10], loop_response.filter_impedance(f[:10], 1e3, 1e-12, 1e-13))


def test_figures_match_the_sizing_without_sampling_delay():
    bandwidth, margin, _ = loop_response.loop_figures(50e-6, 140e6, 16, 20e3, 16e-12, 1e-12, 1e15)
    expected, expected_margin = filter_sizing.loop_figures(50e-6, 140e6, 16, 20e3, 16e-12, 1e-12)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_sampling_delay_costs_half_a_reference_period_of_phase():
    free = loop_response.loop_figures(50e-6, 140e6, 16, 20e3, 16e-12, 1e-12, 1e15)
    sampled = loop_response.loop_figures(50e-6, 140e6, 16, 20e3, 16e-12, 1e-12, 50e6)
    crossover = free[2]
    assert free[1] - sampled[1] == pytest.approx(360 * crossover / (2 * 50e6), abs=0.3)


def test_bandwidth_rises_with_pump_current():
    low = loop_response.loop_figures(25e-6, 140e6, 16, 20e3, 16e-12, 1e-12, 50e6)[0]
    high = loop_response.loop_figures(100e-6, 140e6, 16, 20e3, 16e-12, 1e-12, 50e6)[0]
    assert high > 2.5 * low


def test_noise_transfers_at_their_limits():
    f = np.array([1e3, 1e9])
    gain = loop_response.open_loop(f, 24e-6, 400e6, 16, 20e3, 16e-12, 1e-12, 50e6)
    ring = loop_response.ring_transfer(gain)
    assert ring[0] < 1e-4 and ring[1] == pytest.approx(1, rel=0.01)
    timing = loop_response.timing_transfer(gain, 800e6)
    assert timing[0] == pytest.approx((2 * np.pi * 800e6) ** 2, rel=0.01)
    assert timing[1] < 1e-3 * timing[0]
    # the pump's low-frequency transfer is N 2 pi / Icp, its phase referred to the input
    pump = loop_response.pump_transfer(f, gain, 400e6, 20e3, 16e-12, 1e-12)
    assert pump[0] == pytest.approx((16 * 2 * np.pi / 24e-6) ** 2, rel=0.01)


def test_no_figures_for_a_dead_loop():
    with pytest.raises(loop_response.LoopError):
        loop_response.loop_figures(0.0, 140e6, 16, 20e3, 16e-12, 1e-12, 50e6)
