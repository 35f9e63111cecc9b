import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/nokit")
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402


def ring(step):
    return lambda band: 400e6 + step * band


def test_band_search_keeps_the_band_nearest_the_target():
    # 400 + 31 band MHz: band 13 counts 64, band 14 counts 66
    assert model.controller_band(ring(31e6), 16) == 13
    # at N = 12 band 6 counts 62 and band 7 counts 65
    assert model.controller_band(ring(31e6), 12) == 7


def test_band_search_ties_go_to_the_lower_band():
    # 400 + 30 band MHz: band 13 counts 63 and band 14 counts 65
    assert model.controller_band(ring(30e6), 16) == 13


def test_band_search_at_both_ends_of_the_code():
    assert model.controller_band(lambda band: 300e6, 16) == 31
    assert model.controller_band(lambda band: 2e9, 16) == 0


def test_pump_code_follows_the_controller_rule():
    assert model.pump_code(8, 64) == 3
    assert model.pump_code(7, 64) == 4
    assert model.pump_code(2, 17) == 4
    assert model.pump_code(1, 64) == 7
    assert model.pump_code(100, 64) == 0
    assert model.pump_code(0, 64) == 7
    assert model.pump_code(-3, 64) == 7


@pytest.mark.parametrize("values", [[1.5, 2.0, 2.3], [2.3, 2.0, 1.5]])
def test_worst_bandwidth_is_the_one_nearest_a_limit(values):
    assert model.worst_inside(values, 1.6, 2.4) == 1.5


@pytest.mark.parametrize("values", [[2.0, 2.39, 1.7], [1.7, 2.39, 2.0]])
def test_worst_bandwidth_inside_the_window(values):
    assert model.worst_inside(values, 1.6, 2.4) == 2.39


def test_counts_are_whole_feedback_edges():
    assert model.count(800e6, 16) == 64
    assert model.count(799e6, 16) == 63
    assert model.count(1.6e9, 16) == 128


def test_element_lines_are_read_for_kit_devices_and_cells():
    line = "XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'"
    name, nodes, cell, rest = model.parse_device(line, set())
    assert (name, nodes, cell) == ("XM1", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8")
    assert rest.startswith("L=0.15")
    assert model.parse_device("xff clk d q vss vss vdd vdd sky130_fd_sc_hd__dfxtp_1", set())[1][-1] == "vdd"
    with pytest.raises(model.BenchError):
        model.parse_device("xodd a b c unknown_cell", set())
