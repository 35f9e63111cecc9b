import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import cost_table  # noqa: E402


def run_folder(root, bench, name, start, end, text):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 bench/x.py\n")
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))
    return folder


def test_wall_and_cpu_of_a_finished_run(tmp_path):
    folder = run_folder(tmp_path, "ring", "tt", 1000.0, 1000.0 + 150.0, "f_low_mhz = 475\ncpu_minutes = 4.25\n")
    assert cost_table.run_cost(folder) == (1000.0, 2.5, None, 4.25)


def test_logic_bench_cpu_seconds(tmp_path):
    folder = run_folder(tmp_path, "logic", "tt", 0.0, 90.0, "failures = 0\nCPU time 58 s\n")
    assert cost_table.run_cost(folder)[3] == pytest.approx(58 / 60)


def test_stopped_run_has_no_wall_and_a_lower_bound(tmp_path):
    folder = run_folder(tmp_path, "quad", "ff_cold", 0.0, 0.0, "")
    (folder / "detector.dat").write_text("1\n")
    os.utime(folder / "detector.dat", (300.0, 300.0))
    assert cost_table.run_cost(folder) == (0.0, None, 5.0, None)


def test_missing_end_log_fails(tmp_path):
    folder = run_folder(tmp_path, "pump", "tt", 0.0, 60.0, "cpu_minutes = 1\n")
    (folder / "command.log").unlink()
    with pytest.raises(cost_table.CostError):
        cost_table.run_cost(folder)


def test_no_runs_fails(tmp_path):
    with pytest.raises(cost_table.CostError):
        cost_table.runs(tmp_path)
