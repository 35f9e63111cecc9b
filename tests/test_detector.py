import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from detector import IqDetector  # noqa: E402


def settle(detector, code, chop, cycles=30):
    for _ in range(cycles):
        late = detector.step(code, chop)
    return late


def test_error_falls_with_trim_i():
    detector = IqDetector(error_deg=2.0, lsb_deg=0.25)
    assert detector.error(0) == 2.0
    assert detector.error(8) == pytest.approx(0.0)
    assert detector.error(-4) == pytest.approx(3.0)
    assert IqDetector.code(5, 0) == 5
    assert IqDetector.code(0, 7) == -7


def test_late_means_positive_error_in_both_chop_states():
    detector = IqDetector(error_deg=1.0, lsb_deg=0.2)
    assert settle(detector, 0, 0) is True
    assert settle(detector, 0, 1) is True
    assert settle(detector, 10, 0) is False
    assert settle(detector, 10, 1) is False


def test_thresholds_per_chop_state():
    detector = IqDetector(error_deg=0.0, lsb_deg=0.2, thresholds_deg=(-3.0, 3.0))
    # +1 deg of error trips the chop-low state only, -1 deg neither
    assert settle(detector, -5, 0) is True
    assert settle(detector, -5, 1) is False
    assert settle(detector, 5, 0) is True
    assert detector.settled(-5, 0) and not detector.settled(-5, 1)


def test_decision_right_after_a_change_is_wrong():
    detector = IqDetector(error_deg=1.0, lsb_deg=0.2, settle_gain=0.5)
    assert settle(detector, 0, 0) is True
    assert [detector.step(6, 0) for _ in range(3)] == [True, True, True]
    assert settle(detector, 6, 0, cycles=8) is False

    assert settle(detector, 0, 0) is True
    assert detector.step(0, 1) is False
    assert settle(detector, 0, 1, cycles=8) is True


def test_bad_settings_are_refused():
    with pytest.raises(ValueError):
        IqDetector(error_deg=0.0, lsb_deg=0.0)
    with pytest.raises(ValueError):
        IqDetector(error_deg=0.0, lsb_deg=0.2, settle_gain=1.5)
    with pytest.raises(ValueError):
        IqDetector(error_deg=0.0, lsb_deg=0.2, thresholds_deg=(0.0,))
    with pytest.raises(ValueError):
        IqDetector.code(3, 2)
