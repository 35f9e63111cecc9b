import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402

# stand-in for ngspice that logs when each run starts and ends
FAKE = """#!/bin/sh
echo "start $2" >> ../events.log
sleep 0.3
echo "ok" > "$2.out"
echo "end $2" >> ../events.log
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def most_at_once(events):
    running = most = 0
    for line in events:
        running += 1 if line.startswith("start") else -1
        most = max(most, running)
    return most


@pytest.mark.parametrize("width", [1, 2, 3])
def test_decks_run_at_most_width_at_once(fake_ngspice, width):
    folder = fake_ngspice / "run"
    folder.mkdir()
    decks = loop.Decks(width)
    runs = [decks.submit(folder, f"deck{k}.spice") for k in range(6)]
    results = [run.result(timeout=30) for run in runs]
    events = (fake_ngspice / "events.log").read_text().splitlines()

    assert [code for code, _, _ in results] == [0] * 6
    assert len(events) == 12
    assert most_at_once(events) == width
    assert sorted(path.name for path in folder.iterdir()) == sorted(f"deck{k}.spice.out" for k in range(6))


def test_width_from_the_environment_is_at_least_one():
    assert loop.WIDTH >= 1
    assert loop.DECKS.width == loop.WIDTH
