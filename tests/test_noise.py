import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import noise  # noqa: E402

PERIOD = 1.25e-9


def edges_with_step(kick, lead, count=40):
    edges = np.arange(count) * PERIOD + 0.1e-9
    edges[edges > kick] -= lead
    return edges


@pytest.mark.parametrize("lead", [2e-12, -3e-12])
def test_kick_phase_has_the_sign_and_size_of_the_step(lead):
    edges = edges_with_step(10.3 * PERIOD, lead)
    step = noise.kick_phases(edges, [10.3 * PERIOD], before=3, settle=3, after=2)
    assert step[0] == pytest.approx(2 * np.pi * lead / PERIOD, rel=1e-6)


def test_kick_phase_needs_edges_around_the_kick():
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(edges_with_step(1.5 * PERIOD, 1e-12), [1.5 * PERIOD], before=3, settle=3, after=2)


def test_white_noise_at_a_node_of_alternating_isf_folds_down_whole():
    f = np.array([1e5, 1e6, 1e9])
    level = np.full(3, 4e10)
    points = [{"m1": (level, np.zeros(3), 1.0)}, {"m1": (level, np.zeros(3), -1.0)}]
    folded, close = noise.ring_noise(f, points, 8e8)
    assert folded == pytest.approx(4e10 / (2 * (2 * np.pi * f) ** 2))
    assert close == pytest.approx(np.zeros(3))


def test_slow_noise_adds_in_amplitude_with_its_sign():
    f = np.array([1e6, 1e9])
    one = np.array([1.0, 1.0])
    same = [{"m1": (one, one, 1.0)}, {"m1": (one, one, 1.0)}]
    opposite = [{"m1": (one, one, 1.0)}, {"m1": (one, one, -1.0)}]
    assert noise.ring_noise(f, same, 8e8)[1][0] == pytest.approx(1 / (2 * (2 * np.pi * 1e6) ** 2))
    assert noise.ring_noise(f, opposite, 8e8)[1][0] == pytest.approx(0.0)
    with pytest.raises(noise.NoiseError):
        noise.ring_noise(f, [same[0], {"m2": same[0]["m1"]}], 8e8)
    with pytest.raises(noise.NoiseError):
        noise.ring_noise(f, same, 2e9)


def test_edge_timing_of_white_charge_noise():
    # 1e-22 A^2/Hz over 50 ps, slewed by 100 uA, sampled at 50 MHz
    level = noise.edge_timing(np.array([1e6]), 1e-22, np.array([0.0]), 50e-12, 100e-6, 50e6)
    assert level[0] == pytest.approx(1e-22 * 50e-12 / (100e-6 ** 2 * 50e6))
    slow = noise.edge_timing(np.array([1e6]), 0.0, np.array([1e-22]), 50e-12, -100e-6, 50e6)
    assert slow[0] == pytest.approx((50e-12 / 100e-6) ** 2 * 1e-22)


def test_flat_phase_noise_integrates_to_a_known_jitter():
    f = np.logspace(3, 9, 61)
    jitter = noise.integrated_jitter(f, np.full(len(f), 1e-12), 800e6)
    expected = np.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * np.pi * 800e6)
    assert jitter == pytest.approx(expected, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f[f > 1e5], np.full(np.sum(f > 1e5), 1e-12), 800e6)


def test_isf_fit_recovers_a_harmonic():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    values = 0.3 + np.cos(phases) - 0.5 * np.sin(2 * phases)
    fit = noise.fit_isf(phases, values, 3)
    assert noise.isf_value(fit, np.array([0.0, np.pi / 4])) == pytest.approx([1.3, 0.3 + np.cos(np.pi / 4) - 0.5])
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(phases[:5], values[:5], 3)


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def test_raw_file_and_device_grouping(tmp_path):
    names = ["frequency", "onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8.id", "onoise_r.xring.xr1.x0.rbody",
             "onoise_r.xring.xr1.x0.rbody_1overf", "onoise.m.xinv.x0.msky130_fd_pr__nfet_01v8", "onoise_spectrum"]
    write_raw(tmp_path / "a.raw", names, [[1e3, 3.0, 2.0, 1.0, 4.0, 1.0, 9.0, 5.0], [1e4, 3.0, 1.0, 2.0, 4.0, 0.5, 9.0, 5.0]])
    vectors = noise.read_raw(tmp_path / "a.raw")
    spectra = noise.device_noise(vectors, ("xring",))
    assert set(spectra) == {"xring.xm1", "xring.xr1"}
    total, slow = spectra["xring.xm1"]
    assert total == pytest.approx([9.0, 9.0]) and slow == pytest.approx([4.0, 1.0])
    assert spectra["xring.xr1"][1] == pytest.approx([1.0, 0.25])
    with pytest.raises(noise.NoiseError):
        noise.device_noise(vectors, ("xpfd",))


def test_garbled_or_missing_raw_file_fails(tmp_path):
    write_raw(tmp_path / "b.raw", ["frequency", "onoise_spectrum"], [[1e3, 1.0]])
    text = (tmp_path / "b.raw").read_text().replace("1.000000e+00", "nan?")
    (tmp_path / "b.raw").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "b.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "none.raw")
