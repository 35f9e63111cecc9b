import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
os.environ.setdefault("PDK_ROOT", "/nokit")

import buffer  # noqa: E402
import measure  # noqa: E402

PERIOD = 1.25e-9

SHORT_TRIAL_OUTPUT = """No. of Data Rows : 838
first               =  1.243312e-08 targ=  1.243312e-08 trig=  0.000000e+00
Error: measure  last  when(WHEN) : out of interval
 meas tran last when v(clk_i)=0.9 rise=3 from=1.200e-08 failed!
search band 2 runs on
No. of Data Rows : 1012
"""


def test_short_trial_is_no_error():
    assert not buffer.reported_error(SHORT_TRIAL_OUTPUT)


def test_other_errors_still_count():
    assert buffer.reported_error(SHORT_TRIAL_OUTPUT + "Error: measure  freq  when(WHEN) : out of interval\n")
    assert buffer.reported_error("doAnalyses: Too many iterations without convergence\n")
    assert buffer.reported_error("Error on line 7717 or its substitute:\n")


def square_wave(duty, cycles=20, vdd=1.8, points=200):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, np.where((t / PERIOD) % 1 < duty, vdd, 0.0)


def test_duty_cycle_of_a_known_wave():
    t, v = square_wave(0.47)
    assert buffer.duty_cycle(t, v, 0.9, 8) == pytest.approx(47.0, abs=0.6)
    assert buffer.duty_cycle(t, v, 0.9, 8, skip=8) == pytest.approx(47.0, abs=0.6)


def test_duty_cycle_needs_enough_edges():
    t, v = square_wave(0.5, cycles=10)
    with pytest.raises(measure.MeasureError):
        buffer.duty_cycle(t, v, 0.9, 8, skip=8)


def test_worst_duty_is_furthest_from_half():
    assert buffer.worst_duty([49.2, 50.9]) == 50.9
    assert buffer.worst_duty([48.6, 50.9]) == 48.6
