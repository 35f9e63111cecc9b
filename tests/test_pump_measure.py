import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from pump_measure import (PumpMeasureError, fm_spur_dbc, harmonic_amplitudes, integrate,  # noqa: E402
                          low_pulse_widths, worst_spur, zero_charge_offset)

FREF = 50e6
PERIOD = 1 / FREF


def test_integral_of_a_ramp():
    t = np.linspace(0, 10e-9, 11)
    assert integrate(t, 2e-6 * t / 10e-9, 2.5e-9, 7.5e-9) == pytest.approx(1e-6 * (7.5 ** 2 - 2.5 ** 2) / 10 * 1e-9)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9)])
def test_integral_outside_the_run_fails(window):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(PumpMeasureError):
        integrate(t, np.ones_like(t), *window)


def test_garbled_series_fails():
    t = np.linspace(0, 10e-9, 11)
    values = np.ones_like(t)
    values[4] = np.nan
    with pytest.raises(PumpMeasureError):
        integrate(t, values, 1e-9, 2e-9)
    with pytest.raises(PumpMeasureError):
        integrate(t[:5], np.ones(6), 1e-9, 2e-9)


def test_offset_and_gain_of_a_linear_pump():
    skews = np.array([-300e-12, 0.0, 300e-12, 0.0, -300e-12])
    charges = 24e-6 * (skews - 20e-12)
    offset, slope = zero_charge_offset(skews, charges)
    assert offset == pytest.approx(20e-12)
    assert slope == pytest.approx(24e-6)
    offset, _ = zero_charge_offset(skews, 24e-6 * (skews + 35e-12))
    assert offset == pytest.approx(-35e-12)


def test_reversed_pump_fails():
    skews = np.array([-300e-12, 0.0, 300e-12])
    with pytest.raises(PumpMeasureError):
        zero_charge_offset(skews, -24e-6 * skews)


def test_one_skew_fails():
    with pytest.raises(PumpMeasureError):
        zero_charge_offset([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(PumpMeasureError):
        zero_charge_offset([0.0], [1e-15])


def test_reset_pulse_width():
    t = np.arange(0, 100e-9, 10e-12)
    level = np.full_like(t, 1.8)
    for start in (10e-9, 30e-9, 50e-9):
        level[(t >= start) & (t < start + 300e-12)] = 0.0
    level[t < 1e-9] = 0.0
    widths = low_pulse_widths(t, level, 0.9)
    assert len(widths) == 3
    assert widths == pytest.approx(300e-12, abs=15e-12)


def test_harmonics_of_a_known_ripple():
    t = np.arange(0, 8 * PERIOD, 5e-12)
    ripple = (1e-3 * np.sin(2 * np.pi * FREF * t) + 0.5e-3 * np.cos(2 * np.pi * 3 * FREF * t)
              + 0.85 + 2e3 * t)
    amplitudes = harmonic_amplitudes(t, ripple, FREF, 2 * PERIOD, 5, 4)
    assert amplitudes == pytest.approx([1e-3, 0, 0.5e-3, 0], abs=2e-5)


def test_harmonics_window_outside_the_run_fails():
    t = np.arange(0, 4 * PERIOD, 10e-12)
    with pytest.raises(PumpMeasureError):
        harmonic_amplitudes(t, np.zeros_like(t), FREF, PERIOD, 5, 3)


def test_spur_of_the_budget_case():
    # 20 mV at 50 MHz on a 100 MHz/V ring
    assert fm_spur_dbc(20e-3, 100e6, 1, FREF) == pytest.approx(20 * math.log10(0.02))
    assert fm_spur_dbc(20e-3, 200e6, 1, FREF) - fm_spur_dbc(20e-3, 100e6, 1, FREF) == pytest.approx(6.02, abs=0.01)
    assert fm_spur_dbc(20e-3, 100e6, 2, FREF) == pytest.approx(20 * math.log10(0.01))


def test_spur_needs_a_positive_gain():
    with pytest.raises(PumpMeasureError):
        fm_spur_dbc(1e-3, -100e6, 1, FREF)


def test_worst_spur_in_both_orders():
    level, harmonic = worst_spur([1e-4, 5e-4], 500e6, FREF)
    assert harmonic == 2
    assert level == pytest.approx(fm_spur_dbc(5e-4, 500e6, 2, FREF))
    level, harmonic = worst_spur([5e-4, 1e-4], 500e6, FREF)
    assert harmonic == 1
    assert level == pytest.approx(fm_spur_dbc(5e-4, 500e6, 1, FREF))
    with pytest.raises(PumpMeasureError):
        worst_spur([], 500e6, FREF)


def test_offset_of_a_bent_curve_is_its_own_zero():
    skews = np.array([-200e-12, -100e-12, 0.0, 100e-12, 200e-12])
    charges = np.array([-5e-15, -1e-15, 1e-15, 2e-15, 5e-15])
    offset, slope = zero_charge_offset(skews, charges)
    assert offset == pytest.approx(-50e-12)
    assert slope > 0
    # the same points in another order
    offset, _ = zero_charge_offset(skews[::-1], charges[::-1])
    assert offset == pytest.approx(-50e-12)


def test_offset_beyond_the_skews_is_extrapolated():
    skews = np.array([-100e-12, 0.0, 100e-12])
    offset, _ = zero_charge_offset(skews, 20e-6 * (skews - 300e-12))
    assert offset == pytest.approx(300e-12)
