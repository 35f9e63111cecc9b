import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/nokit")
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
import model  # noqa: E402


@pytest.mark.parametrize("values", [[1.5, 2.0, 2.3], [2.3, 2.0, 1.5]])
def test_worst_bandwidth_is_the_one_nearest_a_limit(values):
    assert model.worst_inside(values, 1.6, 2.4) == 1.5


@pytest.mark.parametrize("values", [[2.0, 2.39, 1.7], [1.7, 2.39, 2.0]])
def test_worst_bandwidth_inside_the_window(values):
    assert model.worst_inside(values, 1.6, 2.4) == 2.39


def counted_ring(calls):
    def ring(bench, requests):
        calls.append([band for band, _, _ in requests])
        return {(band, vctrl): 400e6 + 31e6 * band for band, vctrl, _ in requests}
    return ring


def test_band_search_follows_the_output_frequency(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "ring_frequencies", counted_ring(calls))
    found = {}
    assert loop.band_search(None, 0.85, 800e6, found) == (13, 803e6)
    assert loop.band_search(None, 0.85, 600e6, found) == (6, 586e6)
    bands = [band for step in calls for band in step]
    assert len(bands) == len(set(bands)) == len(found)


def test_band_searches_in_lockstep_match_one_after_another(monkeypatch):
    targets = [n * 50e6 for n in range(12, 17)]
    calls = []
    monkeypatch.setattr(loop, "ring_frequencies", counted_ring(calls))
    alone = {}
    codes = [loop.band_search(None, 0.85, target, alone)[0] for target in targets]
    calls.clear()
    together = {}
    assert list(loop.band_searches(None, 0.85, targets, together).values()) == codes
    assert together == alone
    assert len(calls) == 6


def test_gain_rule_counts_at_the_output_frequency():
    code, difference = loop.gain_rule(700e6, 900e6, 800e6)
    assert difference == 32
    code_low, difference_low = loop.gain_rule(525e6, 675e6, 600e6)
    assert difference_low == 32 and code_low == code


def test_unmeasured_bands_follow_their_neighbours():
    values = model.extend({4: 100.0, 8: 200.0}, range(0, 13))
    assert values[6] == pytest.approx(np.sqrt(2) * 100)
    assert values[12] == pytest.approx(400.0)
    assert values[0] == pytest.approx(50.0)


def test_ring_rows_keep_measured_points():
    grid = np.array([0.45, 0.75, 0.85, 0.95, 1.25])
    levels = (0.85, 0.75, 0.95)
    reference = (10, np.array([600e6, 750e6, 800e6, 850e6, 950e6]))
    rows = model.ring_rows(grid, levels, reference, {10: 800e6, 12: 900e6, 8: 700e6}, {12: (840e6, 960e6)})
    assert np.allclose(rows[10], reference[1])
    assert np.allclose(rows[12][1:4], [840e6, 900e6, 960e6])
    assert rows[12][0] == pytest.approx(840e6 * 600 / 750)
    assert np.allclose(rows[8], reference[1] * 700 / 800)
    assert len(rows) == 32


def test_lock_point_outside_the_band_fails():
    grid = np.array([0.45, 1.25])
    assert model.lock_point(grid, np.array([600e6, 1000e6]), 800e6) == pytest.approx(0.85)
    with pytest.raises(model.BenchError):
        model.lock_point(grid, np.array([600e6, 700e6]), 800e6)


def test_element_lines_are_read_for_kit_devices_and_cells():
    line = "XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'"
    name, nodes, cell, rest = model.parse_device(line, set())
    assert (name, nodes, cell) == ("XM1", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8")
    assert rest.startswith("L=0.15")
    assert model.parse_device("xff clk d q vss vss vdd vdd sky130_fd_sc_hd__dfxtp_1", set())[1][-1] == "vdd"
    with pytest.raises(model.BenchError):
        model.parse_device("xodd a b c unknown_cell", set())


FAKE_NGSPICE = """#!/bin/sh
touch running.$$
ls running.* | wc -l > seen.$$
sleep 0.2
rm running.$$
[ "$2" != bad.spice ]
"""


def test_decks_keep_to_their_width_and_pass_failures_on(tmp_path, monkeypatch):
    (tmp_path / "ngspice").write_text(FAKE_NGSPICE)
    (tmp_path / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    decks = loop.Decks(2)
    runs = [decks.submit(tmp_path, name) for name in ("a.spice", "b.spice", "bad.spice", "c.spice", "d.spice")]
    codes = [run.result()[0] for run in runs]
    assert codes == [0, 0, 1, 0, 0]
    assert max(int(seen.read_text()) for seen in tmp_path.glob("seen.*")) <= 2
    decks.stop()
    with pytest.raises(loop.BenchError):
        decks.submit(tmp_path, "a.spice")
