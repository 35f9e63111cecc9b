import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402


PAUSED = (" Reference value :  1.11736e-071 : condition met: stop  when time > 1.12e-07\n"
          "doAnalyses: {message}\n\ntran simulation interrupted\ndecision chop0 skew 0 late 0.000139492\n")


def test_pause_is_no_error():
    assert not loop.reported_error(PAUSED.format(message="pause requested"))


def test_stale_newton_message_at_a_pause_is_no_error():
    assert not loop.reported_error(PAUSED.format(message="Too many iterations without convergence"))


def test_newton_failure_without_a_pause_is_an_error():
    assert loop.reported_error("doAnalyses: Too many iterations without convergence\n\nsimulation(s) aborted\n")


def test_other_message_at_a_pause_is_an_error():
    assert loop.reported_error(PAUSED.format(message="TRAN:  Timestep too small"))


def test_error_line_is_an_error():
    assert loop.reported_error("Error: measure  first  when(WHEN) : out of interval\n")


def test_settled_state_at_the_preset():
    assert loop.preset_distance((0.8004, 0.7996), (0.8, 0.8)) <= loop.PRESET_TOLERANCE


def test_settled_state_away_from_the_preset():
    """A settling run that ends 1.5 mV off on the C1 node alone is beyond the short runs' preset."""
    assert loop.preset_distance((0.8, 0.8015), (0.8, 0.8)) > loop.PRESET_TOLERANCE
