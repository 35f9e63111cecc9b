import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from gain import GainError, lock_from_pair, slope_levels  # noqa: E402

MHZ = 1e6


def test_lock_point_and_gain_of_a_line():
    """A ring at 500 MHz/V through 800 MHz at 0.8 V locks at 0.8 V with that gain."""
    levels = slope_levels(0.81)
    frequencies = [800 * MHZ + 500 * MHZ * (level - 0.8) for level in levels]
    vlock, gain, inside = lock_from_pair(levels, frequencies, 800 * MHZ)
    assert levels == (0.79, 0.83)
    assert vlock == pytest.approx(0.8)
    assert gain == pytest.approx(500 * MHZ)
    assert inside


def test_lock_point_outside_the_pair():
    levels = slope_levels(0.9)
    frequencies = [800 * MHZ + 500 * MHZ * (level - 0.8) for level in levels]
    vlock, _, inside = lock_from_pair(levels, frequencies, 800 * MHZ)
    assert vlock == pytest.approx(0.8)
    assert not inside


@pytest.mark.parametrize("frequencies", [(810 * MHZ, 800 * MHZ), (800 * MHZ, 800 * MHZ)])
def test_ring_that_does_not_rise_fails(frequencies):
    with pytest.raises(GainError):
        lock_from_pair(slope_levels(0.8), frequencies, 805 * MHZ)
