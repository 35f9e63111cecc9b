import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import measure  # noqa: E402
import quad_measure as qm  # noqa: E402

PERIOD = 1.25e-9


def clock_edges(delay, cycles=12, duty=0.5):
    rise = delay + PERIOD * np.arange(cycles)
    return rise, rise + duty * PERIOD


def square_wave(delay, stop, vdd=1.8, edge=40e-12, duty=0.5):
    """Trapezoid clock sampled every 5 ps, rising through vdd/2 at delay + k * PERIOD."""
    t = np.arange(0, stop, 5e-12)
    phase = np.mod(t - delay + edge / 2, PERIOD)
    high = duty * PERIOD
    v = np.clip(np.minimum(phase, high + edge - phase) / edge, 0, 1) * vdd
    return t, v


def linear_detector(error_deg, lsb_deg, thresholds):
    codes = np.arange(-63, 64, 9)
    codes = np.union1d(codes, [-63, 0, 63])
    return qm.MeasuredDetector(codes, error_deg - lsb_deg * codes, thresholds)


def settled_search(detector):
    finals = []
    for chop in (0, 1):
        code = 0
        for increment in qm.SEARCH_STEPS:
            code += increment if detector.settled(code, chop) else -increment
            code = max(-63, min(63, code))
        finals.append(code)
    return (finals[0] + finals[1]) // 2, finals


def test_quadrature_error_known_answer():
    i_rise, i_fall = clock_edges(0.0)
    late = 1.0 / 360 * PERIOD
    q_rise, q_fall = clock_edges(PERIOD / 4 + late)
    assert qm.quadrature_error_deg(i_rise, i_fall, q_rise, q_fall, PERIOD) == pytest.approx(1.0)

    # falling edges 0.4 deg early and rising 1 deg late average to 0.3 deg
    q_fall_early = q_fall - late * 1.4
    assert qm.quadrature_error_deg(i_rise, i_fall, q_rise, q_fall_early, PERIOD) == pytest.approx(0.3)


def test_duty_cycle_cancels_between_edges():
    i_rise, i_fall = clock_edges(0.0, duty=0.52)
    q_rise, q_fall = clock_edges(PERIOD / 4, duty=0.52)
    q_rise = q_rise + 2e-12
    q_fall = q_fall - 2e-12
    assert qm.quadrature_error_deg(i_rise, i_fall, q_rise, q_fall, PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_window_error_from_waveforms():
    stop = 20 * PERIOD
    skew = 0.5 / 360 * PERIOD
    t, clk_i = square_wave(0.3e-9, stop, duty=0.49)
    _, clk_q = square_wave(0.3e-9 + PERIOD / 4 + skew, stop, duty=0.49)
    crossings = {(phase, edge): measure.crossings(t, v, 0.9, edge)
                 for phase, v in (("i", clk_i), ("q", clk_q)) for edge in ("rise", "fall")}
    error, period = qm.window_error_deg(crossings, 2e-9, 15e-9)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert error == pytest.approx(0.5, abs=0.01)


def test_swapped_phases_are_caught():
    i_rise, i_fall = clock_edges(0.0)
    q_rise, q_fall = clock_edges(PERIOD / 4)
    # clk_q ahead of clk_i follows it by 270 degrees
    with pytest.raises(qm.QuadMeasureError):
        qm.quadrature_error_deg(q_rise, q_fall, i_rise, i_fall, PERIOD)
    # a rising clk_i edge paired with falling clk_q edges
    with pytest.raises(qm.QuadMeasureError):
        qm.quadrature_error_deg(i_rise, i_fall, q_fall, q_rise, PERIOD)


def test_table_that_rises_with_the_code_is_caught():
    codes = [-63, -1, 0, 1, 63]
    errors = [15.0, 0.3, 0.0, -0.3, -15.0]
    assert qm.check_table(codes[::-1], errors[::-1])[0].tolist() == codes
    with pytest.raises(qm.QuadMeasureError):
        qm.check_table(codes, [-value for value in errors])
    with pytest.raises(qm.QuadMeasureError):
        qm.MeasuredDetector(codes, [-value for value in errors], (0.0, 0.0))


@pytest.mark.parametrize("garbled", [
    ([0.0, np.nan, 2.0], [0.5, 1.5, 2.5]),
    ([0.0, 2.0, 1.0], [0.5, 1.5, 2.5]),
    ([], [0.5]),
])
def test_garbled_edges_fail(garbled):
    with pytest.raises(qm.QuadMeasureError):
        qm.edge_errors_deg(np.array(garbled[0]) * PERIOD, np.array(garbled[1]) * PERIOD, PERIOD)


def test_garbled_table_fails():
    with pytest.raises(qm.QuadMeasureError):
        qm.check_table([-63, 0, 63], [12.0, np.nan, -12.0])
    with pytest.raises(qm.QuadMeasureError):
        qm.check_table([-63, 0, 0, 63], [12.0, 0.1, 0.0, -12.0])
    with pytest.raises(qm.QuadMeasureError):
        qm.check_table([-64, 0, 63], [12.0, 0.0, -12.0])
    with pytest.raises(qm.QuadMeasureError):
        qm.MeasuredDetector([-31, 0, 63], [6.0, 0.0, -12.0], (0.0, 0.0))


def test_search_lands_on_the_crossing_of_each_threshold():
    detector = linear_detector(2.0, 0.25, (0.5, -0.5))
    applied, finals = qm.trim_search(detector)
    assert (applied, finals) == settled_search(linear_detector(2.0, 0.25, (0.5, -0.5)))
    assert abs(finals[0] - 6) <= 1 and abs(finals[1] - 10) <= 1
    assert abs(detector.error(applied)) <= 0.25


def test_search_floors_the_mean_and_stops_at_the_bank_edge():
    applied, finals = qm.trim_search(linear_detector(-1.3, 0.25, (0.0, 0.0)))
    assert applied == (finals[0] + finals[1]) // 2 and applied < 0
    applied, finals = qm.trim_search(linear_detector(30.0, 0.25, (0.0, 0.0)))
    assert finals == [63, 63] and applied == 63


def test_trim_bits():
    assert qm.trim_bits(5) == (5, 0)
    assert qm.trim_bits(-7) == (0, 7)
    assert qm.trim_bits(0) == (0, 0)
    for code in (64, -64, 2.5):
        with pytest.raises(qm.QuadMeasureError):
            qm.trim_bits(code)


def test_threshold_from_the_deck_log():
    log = "\n".join([
        "decision chop0 skew 0 late 1.8",
        "decision chop0 skew -2 late -1.4e-06",
        "threshold chop0 = -0.4375",
        "decision chop1 skew 0 late 1.79999",
        "threshold chop1 = 0.1875",
    ])
    assert qm.threshold_result(log, 0) == (-0.4375, [(0.0, 1.8), (-2.0, -1.4e-06)])
    assert qm.threshold_result(log, 1)[0] == 0.1875


@pytest.mark.parametrize("log", [
    "decision chop0 skew 0 late 1.8\n",
    "decision chop0 skew 0 late 1.8\nthreshold chop0 = nan\n",
    "decision chop0 skew 0 late 1.8\nthreshold chop0 = 0.5\nthreshold chop0 = 0.25\n",
    "decision chop0 skew zero late high\nthreshold chop0 = 0.5\n",
    "threshold chop0 = 0.5\n",
])
def test_garbled_deck_log_fails(log):
    with pytest.raises(qm.QuadMeasureError):
        qm.threshold_result(log, 0)


def test_steps_of_consecutive_windows():
    codes = [0, 1, 15, 16, 0, -1, 62, 63]
    errors = [0.1, -0.2, -3.0, -3.4, 0.0, 0.25, -12.5, -12.7]
    steps = qm.consecutive_steps(codes, errors)
    assert steps == {0: pytest.approx(0.3), 15: pytest.approx(0.4), -1: pytest.approx(0.25), 62: pytest.approx(0.2)}
    with pytest.raises(qm.QuadMeasureError):
        qm.consecutive_steps([0, 15, 31], [0.0, -3.0, -6.0])
    with pytest.raises(qm.QuadMeasureError):
        qm.consecutive_steps([0, 1], [0.0, np.nan])


def test_bank_margin():
    codes = [-63, 0, 63]
    errors = [12.0, 0.5, -12.0]
    assert qm.bank_margin_deg(codes, errors, (-0.5, 0.3)) == pytest.approx(11.5)
    assert qm.bank_margin_deg(codes, errors, (-12.5, 0.0)) == pytest.approx(-0.5)
    assert qm.bank_margin_deg(codes, errors, (0.0, 13.0)) == pytest.approx(-1.0)


def test_jump_lands_where_the_stale_decision_is_wrong():
    # the error meets -0.3 deg at code 9.2, so codes 9 (above) and 10 (below) bracket it
    detector = linear_detector(2.0, 0.25, (0.0, -0.3))
    assert qm.jump_codes(detector) == (-63, 9)
    detector = linear_detector(-2.0, 0.25, (0.0, -0.3))
    assert qm.jump_codes(detector) == (63, -6)
    assert detector.error(-6) < -0.3 < detector.error(-7)
    with pytest.raises(qm.QuadMeasureError):
        qm.jump_codes(linear_detector(30.0, 0.25, (0.0, 0.0)))


def test_settling_cycle_of_a_decision_sequence():
    assert qm.settled_from([0, 0, 1, 1, 1], 1) == 2
    assert qm.settled_from([1, 1, 1], 1) == 0
    assert qm.settled_from([1, 0, 1, 0], 1) is None
    assert qm.settled_from([0, 0, 0], 1) is None


def test_decisions_read_after_each_edge():
    t = np.linspace(0, 100e-9, 1001)
    late = np.where((t > 30e-9) & (t < 70e-9), 1.8, 0.0)
    edges = np.array([20e-9, 40e-9, 60e-9, 80e-9])
    assert qm.decisions(t, late, edges, 2e-9, 1.8).tolist() == [0, 1, 1, 0]
    with pytest.raises(qm.QuadMeasureError):
        qm.decisions(t, np.full_like(t, 0.9), edges, 2e-9, 1.8)
    with pytest.raises(qm.QuadMeasureError):
        qm.decisions(t, late, np.array([99e-9]), 2e-9, 1.8)
