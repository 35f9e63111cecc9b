import functools
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))

import synthetic
from measure import (MeasureError, analyse_loop, average_power, counts_between, crossings, first_lock, lock_verdict,
                     mean_frequency, pump_steps,
                     pfd_errors, read_wrdata, static_phase_error)

PERIOD = 20e-9
NGSPICE_SAMPLE = """\
 time            v(ref_clk)      i(vsupply)
 0.00000000e+00  0.00000000e+00 -1.00000000e-03 
 1.00000000e-12  9.00000000e-01 -2.00000000e-03 
 3.50000000e-12  1.80000000e+00 -3.00000000e-03 
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# wrdata reader

def test_read_wrdata_columns(tmp_path):
    data = read_wrdata(write(tmp_path, NGSPICE_SAMPLE))
    assert list(data) == ["time", "v(ref_clk)", "i(vsupply)"]
    assert data["time"].tolist() == [0.0, 1e-12, 3.5e-12]
    assert data["v(ref_clk)"].tolist() == [0.0, 0.9, 1.8]
    assert data["i(vsupply)"].tolist() == [-1e-3, -2e-3, -3e-3]


# ngspice reads "i(vsupply) -i(vsupply)" in a wrdata list as one difference, named with a space
GARBLED = {
    "empty": "",
    "blank": "\n  \n",
    "no_header": NGSPICE_SAMPLE.split("\n", 1)[1],
    "short_row": NGSPICE_SAMPLE + " 4.0e-12  1.8e+00\n",
    "long_row": NGSPICE_SAMPLE + " 4.0e-12  1.8e+00 -3.0e-03  1.0\n",
    "spaced_name": " time  v(a)  i(vsupply) -i(vsupply)\n 0.0  1.8  0.0 \n 1.0e-12  1.8  0.0 \n",
    "text": NGSPICE_SAMPLE + " 4.0e-12  high -3.0e-03\n",
    "nan": NGSPICE_SAMPLE + " 4.0e-12  nan -3.0e-03\n",
    "repeated_time": NGSPICE_SAMPLE + " 3.50000000e-12  1.8e+00 -3.0e-03\n",
    "time_backwards": NGSPICE_SAMPLE + " 2.0e-12  1.8e+00 -3.0e-03\n",
    "one_row": NGSPICE_SAMPLE.split("\n")[0] + "\n 0.0 0.0 0.0\n",
    "no_time": NGSPICE_SAMPLE.replace("time", "freq", 1),
    "twice_named": NGSPICE_SAMPLE.replace("i(vsupply)", "v(ref_clk)"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_wrdata_rejects_garbled(tmp_path, case):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, GARBLED[case]))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# crossings

STEPS = np.array([0.0, 1.0, 3.0, 4.0, 7.0, 8.0])
LEVELS = np.array([0.0, 2.0, 0.0, 1.0, 3.0, -1.0])


def test_crossings_rise_and_fall():
    assert crossings(STEPS, LEVELS, 1.0).tolist() == [0.5, 4.0]
    assert crossings(STEPS, LEVELS, 1.0, edge="fall").tolist() == [2.0, 7.5]
    assert crossings(STEPS, -LEVELS, -1.0, edge="fall").tolist() == [0.5, 4.0]


def test_crossings_sine_period():
    t = np.sort(np.random.default_rng(1).uniform(0, 10e-9, 4000))
    edges = crossings(t, 0.9 + 0.9 * np.sin(2 * np.pi * 800e6 * t), 0.9)
    assert np.allclose(np.diff(edges), 1.25e-9, rtol=1e-3)
    assert edges[0] == pytest.approx(1.25e-9, abs=2e-12)


@pytest.mark.parametrize("edge", ["both", "Rise", None])
def test_crossings_rejects_edge(edge):
    with pytest.raises(MeasureError):
        crossings(STEPS, LEVELS, 1.0, edge=edge)


@pytest.mark.parametrize("t, v", [(STEPS[:-1], LEVELS), (STEPS[::-1], LEVELS),
                                  (STEPS, np.where(LEVELS > 2, np.nan, LEVELS)), ([0.0], [1.0])])
def test_crossings_rejects_bad_series(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 1.0)


# phase errors

def test_pfd_errors_sign():
    refs = np.arange(1, 6) * PERIOD
    assert pfd_errors(refs, refs + 100e-12, PERIOD) == pytest.approx(np.full(5, 100e-12))
    assert pfd_errors(refs, refs - 100e-12, PERIOD) == pytest.approx(np.full(5, -100e-12))


@pytest.mark.parametrize("fb, error", [((99e-9, 103e-9), -1e-9), ((97e-9, 101e-9), 1e-9)])
def test_pfd_errors_takes_nearest(fb, error):
    assert pfd_errors([100e-9], fb, PERIOD) == pytest.approx([error])


def test_pfd_errors_skips_before_first_feedback():
    refs = np.arange(0, 6) * PERIOD
    errors = pfd_errors(refs, refs[2:] + 0.3e-9, PERIOD)
    assert errors == pytest.approx(np.full(4, 0.3e-9))


def test_pfd_errors_keeps_early_partner_of_first_feedback():
    refs = np.arange(1, 4) * PERIOD
    assert pfd_errors(refs, refs[1:] - 2e-9, PERIOD) == pytest.approx([-2e-9, -2e-9])


@pytest.mark.parametrize("fb", [np.delete(np.arange(1, 8) * PERIOD, 3), np.arange(1, 8, 2) * PERIOD,
                                np.arange(1, 5) * PERIOD, np.array([])])
def test_pfd_errors_rejects_missing_partner(fb):
    with pytest.raises(MeasureError):
        pfd_errors(np.arange(1, 8) * PERIOD, fb, PERIOD)


@pytest.mark.parametrize("refs, fb, period", [([2e-8, 1e-8], [1e-8, 2e-8], PERIOD),
                                              ([1e-8, 2e-8], [1e-8, 2e-8], 0.0),
                                              ([1e-8, np.nan], [1e-8, 2e-8], PERIOD)])
def test_pfd_errors_rejects_bad_input(refs, fb, period):
    with pytest.raises(MeasureError):
        pfd_errors(refs, fb, period)


# ring frequency

def test_mean_frequency_inside_window():
    slow = np.arange(0, 40) * 2.5e-9
    fast = slow[-1] + np.arange(1, 200) * 1.25e-9
    edges = np.concatenate((slow, fast))
    assert mean_frequency(edges, fast[0], fast[-1]) == pytest.approx(800e6, rel=1e-9)
    assert mean_frequency(edges, 0.0, slow[-1]) == pytest.approx(400e6, rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(0.5e-9, 1.0e-9), (3e-9, 2e-9)])
def test_mean_frequency_rejects_window(t0, t1):
    with pytest.raises(MeasureError):
        mean_frequency(np.arange(10) * 1.25e-9, t0, t1)


# supply power

def test_average_power_constant():
    t = np.array([0.0, 1e-9, 1.5e-9, 7e-9, 10e-9])
    assert average_power(t, np.full(5, 5e-3), 1.8, 1e-9, 9e-9) == pytest.approx(9e-3, rel=1e-12)
    assert average_power(t, np.full(5, -5e-3), 1.8, 1e-9, 9e-9) == pytest.approx(-9e-3, rel=1e-12)


def test_average_power_interpolates_window_ends():
    t = np.array([0.0, 1.0, 1.5, 4.0, 9.0, 10.0])
    assert average_power(t, t, 2.0, 2.5, 6.5) == pytest.approx(2.0 * 4.5)


def test_average_power_weights_by_time():
    t = np.concatenate((np.linspace(0, 1, 101), [1.001, 10.0]))
    current = np.concatenate((np.ones(101), [0.0, 0.0]))
    assert average_power(t, current, 1.0, 0.0, 10.0) == pytest.approx(0.10005)


@pytest.mark.parametrize("t0, t1", [(-1.0, 5.0), (5.0, 11.0), (6.0, 5.0), (5.0, 5.0)])
def test_average_power_rejects_window(t0, t1):
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        average_power(t, np.ones(11), 1.8, t0, t1)


# lock verdict

def settled(last, previous=None):
    previous = np.full(10, 10e-12) if previous is None else np.asarray(previous)
    return np.concatenate((previous, np.asarray(last)))


def test_lock_verdict_locked():
    locked, detail = lock_verdict(np.full(20, 10e-12), 800e6, 800e6)
    assert locked and detail["phase_ok"] and detail["settled"] and detail["frequency_ok"]


@pytest.mark.parametrize("big, small, worst", [(260e-12, -100e-12, 260.0), (-260e-12, 100e-12, -260.0),
                                               (100e-12, -260e-12, -260.0), (-100e-12, 260e-12, 260.0)])
def test_lock_verdict_worst_phase(big, small, worst):
    last = np.zeros(10)
    last[3], last[7] = big, small
    locked, detail = lock_verdict(np.concatenate((last, last)), 800e6, 800e6)
    assert not locked and not detail["phase_ok"] and detail["settled"]
    assert detail["worst_error_ps"] == pytest.approx(worst)


def test_lock_verdict_phase_limit_inclusive():
    last = np.zeros(10)
    last[0], last[9] = 249e-12, -249e-12
    assert lock_verdict(np.concatenate((last, last)), 800e6, 800e6)[0]


@pytest.mark.parametrize("previous, last, ok", [(0.0, 3e-12, False), (3e-12, 0.0, False), (0.0, -3e-12, False),
                                                (0.0, 1.5e-12, True), (1.5e-12, 0.0, True)])
def test_lock_verdict_drift(previous, last, ok):
    errors = settled(np.full(10, last), np.full(10, previous))
    locked, detail = lock_verdict(errors, 800e6, 800e6)
    assert locked == ok and detail["settled"] == ok


def test_lock_verdict_compares_last_two_windows():
    errors = np.concatenate((np.full(10, 200e-12), np.full(20, 5e-12)))
    assert lock_verdict(errors, 800e6, 800e6)[0]
    assert not lock_verdict(errors[::-1], 800e6, 800e6)[0]


@pytest.mark.parametrize("ring, ok", [(800.7e6, True), (799.3e6, True), (800.9e6, False), (799.1e6, False),
                                      (1600e6, False), (400e6, False)])
def test_lock_verdict_frequency(ring, ok):
    locked, detail = lock_verdict(np.zeros(20), ring, 800e6)
    assert locked == ok and detail["frequency_ok"] == ok


@pytest.mark.parametrize("errors", [np.zeros(19), np.zeros(0), np.concatenate((np.zeros(19), [np.nan]))])
def test_lock_verdict_rejects_short(errors):
    with pytest.raises(MeasureError):
        lock_verdict(errors, 800e6, 800e6)


# static phase error

def test_static_phase_error_window():
    errors = np.arange(100) * 1e-12
    assert static_phase_error(errors, 5) == pytest.approx(69.5e-12)
    assert static_phase_error(errors, 0, start=10, count=4) == pytest.approx(11.5e-12)


def test_static_phase_error_needs_cycles():
    errors = np.zeros(75)
    assert static_phase_error(errors, 5) == 0.0
    with pytest.raises(MeasureError):
        static_phase_error(errors, 6)
    with pytest.raises(MeasureError):
        static_phase_error(errors, -1)


# sampled loop model

@functools.lru_cache(maxsize=None)
def response(step, offset=0.0):
    return synthetic.step_response(step, offset=offset, before=5, after=85)


def model_errors(step, offset=0.0):
    refs, fbs, _ = response(step, offset)
    return fbs - refs


@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_model_step_settles_to_zero(step):
    errors = model_errors(step)
    assert abs(errors[4]) < 1e-15
    # the pump starts with the earlier edge, so the later one has already moved a little
    assert errors[5] == pytest.approx(step, rel=0.01)
    assert abs(static_phase_error(errors, 5)) < 5e-12


@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_model_tail_misleads_early_window(step):
    errors = model_errors(step)
    assert -np.sign(step) * static_phase_error(errors, 5, start=13) > 100e-12
    assert not lock_verdict(errors[:5 + 30], 800e6, 800e6)[1]["settled"]


@pytest.mark.parametrize("step, offset", [(1e-9, 40e-12), (-1e-9, 40e-12), (1e-9, -40e-12), (-1e-9, -40e-12)])
def test_model_recovers_offset(step, offset):
    assert static_phase_error(model_errors(step, offset), 5) == pytest.approx(offset, abs=2e-12)


# whole run from waveforms

def run_file(tmp_path, step=1e-9, offset=0.0, n=16, end=None):
    refs, fbs, vctrl = response(step, offset)
    columns = synthetic.waveforms(refs, fbs, vctrl, n=n)
    step_time = float(refs[4] + refs[5]) / 2
    if end is not None:
        keep = columns["time"] <= end(step_time, refs)
        columns = {name: values[keep] for name, values in columns.items()}
    path = tmp_path / "loop.txt"
    synthetic.write_wrdata(path, columns)
    return path, step_time


@pytest.mark.parametrize("step, offset", [(1e-9, 0.0), (-1e-9, 0.0), (1e-9, 40e-12), (-1e-9, -40e-12)])
def test_analyse_loop(tmp_path, step, offset):
    path, step_time = run_file(tmp_path, step, offset)
    assert len(path.read_text().splitlines()) < 5000
    figures = analyse_loop(read_wrdata(path), step_time, 16, 50e6, 1.8)
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(offset * 1e12, abs=2 if offset else 5)
    assert figures["ring_mhz"] == pytest.approx(800, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["errors_ps"][5] == pytest.approx(model_errors(step, offset)[5] * 1e12, abs=0.1)
    assert figures["errors_ps"][5] == pytest.approx((step + offset) * 1e12, rel=0.01)
    assert figures["step_index"] == 5
    assert figures["cycle_times_us"][5] > step_time * 1e6 > figures["cycle_times_us"][4]
    assert len(figures["errors_ps"]) == len(figures["cycle_times_us"]) >= 85


def test_analyse_loop_wrong_ring(tmp_path):
    path, step_time = run_file(tmp_path, n=15)
    figures = analyse_loop(read_wrdata(path), step_time, 16, 50e6, 1.8)
    assert figures["locked"] == 0
    assert figures["ring_mhz"] == pytest.approx(750, rel=1e-4)


def test_analyse_loop_drops_cycle_cut_by_the_end(tmp_path):
    path, step_time = run_file(tmp_path, offset=40e-12, end=lambda step_time, refs: refs[-3] + 20e-12)
    figures = analyse_loop(read_wrdata(path), step_time, 16, 50e6, 1.8)
    assert figures["locked"] == 1
    assert len(figures["errors_ps"]) == len(response(1e-9, 40e-12)[0]) - 3


def test_analyse_loop_needs_80_cycles(tmp_path):
    path, step_time = run_file(tmp_path, end=lambda step_time, refs: step_time + 79.9 * PERIOD)
    with pytest.raises(MeasureError):
        analyse_loop(read_wrdata(path), step_time, 16, 50e6, 1.8)


def test_analyse_loop_rejects_bad_data(tmp_path):
    path, step_time = run_file(tmp_path)
    data = read_wrdata(path)
    with pytest.raises(MeasureError):
        analyse_loop({name: values for name, values in data.items() if name != "v(clk_i)"}, step_time, 16, 50e6, 1.8)
    with pytest.raises(MeasureError):
        analyse_loop({**data, "i(vsupply)": -data["i(vsupply)"]}, step_time, 16, 50e6, 1.8)
    with pytest.raises(MeasureError):
        analyse_loop(data, step_time, 16, 50e6, 1.8, supply="-i(vsupply)")


# command line

def test_command_line(tmp_path):
    path, step_time = run_file(tmp_path, offset=40e-12)
    result = subprocess.run([sys.executable, str(BENCH / "measure.py"), str(path), "--step-time", repr(step_time),
                             "--n", "16", "--fref", "50e6", "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["locked", "phase_error_ps", "power_mw", "ring_mhz"]
    figures = {name: float(value) for name, value in lines}
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(40, abs=2)


def test_command_line_fails_on_garbled(tmp_path):
    path = write(tmp_path, GARBLED["short_row"])
    result = subprocess.run([sys.executable, str(BENCH / "measure.py"), str(path), "--step-time", "0",
                             "--n", "16", "--fref", "50e6", "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == "" and "values for" in result.stderr


# lock plot

def test_plot_lock(tmp_path):
    path, step_time = run_file(tmp_path)
    out = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, str(BENCH / "plot_lock.py"), str(path), repr(step_time), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (800, 500)


def test_plot_lock_fails_on_garbled(tmp_path):
    path = write(tmp_path, GARBLED["time_backwards"])
    result = subprocess.run([sys.executable, str(BENCH / "plot_lock.py"), str(path), "0", str(tmp_path / "x.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and not (tmp_path / "x.png").exists()


# settling and short-run measurements

def test_first_lock_finds_the_settling_cycle():
    errors = np.concatenate([np.full(5, 1e-9), 300e-12 * np.exp(-np.arange(150) / 12)])
    ring = np.full(len(errors), 800e6)
    settled, detail = first_lock(errors, 5, ring, 800e6)
    drift = 300e-12 * np.exp(-(np.arange(150) + 1) / 12)
    # the first window whose mean moves less than 2 ps from the one before
    means = [np.mean(drift[k - 9:k + 1]) - np.mean(drift[k - 19:k - 9]) for k in range(19, 150)]
    expected = max(80, 19 + 1 + int(np.argmax(np.abs(means) < 2e-12)))
    assert settled == expected
    assert detail["settled"]


def test_first_lock_waits_eighty_cycles_and_checks_frequency():
    errors = np.zeros(120)
    assert first_lock(errors, 10, np.full(120, 800e6), 800e6)[0] == 80
    never, detail = first_lock(errors, 10, np.full(120, 801e6), 800e6)
    assert never is None and not detail["frequency_ok"]
    with pytest.raises(MeasureError):
        first_lock(errors, 50, np.full(120, 800e6), 800e6)
    with pytest.raises(MeasureError):
        first_lock(errors, 10, np.full(119, 800e6), 800e6)


def test_counts_between():
    ring = np.arange(100) * 1.25e-9
    fb = np.array([0.5e-9, 0.5e-9 + 16 * 1.25e-9, 0.5e-9 + 31 * 1.25e-9])
    assert list(counts_between(ring, fb)) == [16, 15]
    with pytest.raises(MeasureError):
        counts_between(ring, fb[:1])
    with pytest.raises(MeasureError):
        counts_between(ring[10:], fb)
    with pytest.raises(MeasureError):
        counts_between(ring[::-1], fb)


def test_pump_steps_sign_and_size():
    t = np.linspace(0, 100e-9, 20001)
    # relaxation slope plus a 5 mV up step at 30 ns and a 2 mV down step at 70 ns
    vctrl = 0.85 + 1e5 * t + 5e-3 * (t > 30.3e-9) - 2e-3 * (t > 70.4e-9)
    steps = pump_steps(t, vctrl, np.array([30e-9, 70.6e-9]), np.array([300e-12, -200e-12]), 300e-12)
    assert steps == pytest.approx([5e-3, -2e-3], abs=0.1e-3)
    with pytest.raises(MeasureError):
        pump_steps(t, vctrl, np.array([30e-9]), np.array([300e-12, 1e-12]), 300e-12)
    with pytest.raises(MeasureError):
        pump_steps(t, vctrl, np.array([99.5e-9]), np.array([300e-12]), 300e-12)
