import os
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402

LIBRARY = """.subckt ring a b
xbuf a b buf
.ends
.subckt buf a b
r1 a b 1k
.ends
.subckt other a b
r1 a b 2k
.ends
"""


def deck(name, body="xr in out ring", control=("set num_threads=1", "tran 10p 25n 0 10p")):
    return "\n".join([f"* qpll loop bench: {name}", f".include /run/{name}/header.spice", ".include cells.spice",
                      ".param vdd=1.8", body, ".control", *control, f"wrdata {name}.dat v(out)", ".endc", ".end"])


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param MC_MM_SWITCH=0\n")
    return path


def test_same_deck_in_two_benches_has_one_key(header):
    first = loop.SharedRuns.key(header, LIBRARY, deck("ring_b4"), "ring_b4.dat")
    second = loop.SharedRuns.key(header, LIBRARY + ".subckt extra a\n.ends\n", deck("ring_x"), "ring_x.dat")
    assert first is not None and first == second


def test_a_changed_subcircuit_that_the_deck_reaches_changes_the_key(header):
    first = loop.SharedRuns.key(header, LIBRARY, deck("ring_b4"), "ring_b4.dat")
    changed = LIBRARY.replace("r1 a b 1k", "r1 a b 1.1k")
    assert loop.SharedRuns.key(header, changed, deck("ring_b4"), "ring_b4.dat") != first
    unreached = LIBRARY.replace("r1 a b 2k", "r1 a b 3k")
    assert loop.SharedRuns.key(header, unreached, deck("ring_b4"), "ring_b4.dat") == first


def test_a_changed_header_or_body_changes_the_key(header, tmp_path):
    first = loop.SharedRuns.key(header, LIBRARY, deck("ring_b4"), "ring_b4.dat")
    other = tmp_path / "other.spice"
    other.write_text(".param MC_MM_SWITCH=0\n.temp 125\n")
    assert loop.SharedRuns.key(other, LIBRARY, deck("ring_b4"), "ring_b4.dat") != first
    assert loop.SharedRuns.key(header, LIBRARY, deck("ring_b4", "xr in out2 ring"), "ring_b4.dat") != first


def test_a_deck_that_writes_more_than_its_waveform_is_not_shared(header):
    control = ("noise v(out) vin dec 10 1 1e9 1", "write out.raw")
    assert loop.SharedRuns.key(header, LIBRARY, deck("noise", control=control), "noise.dat") is None


def test_mismatch_runs_share_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "gain" / "tt"))
    sample = tmp_path / "sample.spice"
    sample.write_text(".param MC_MM_SWITCH=1\n")
    assert loop.SharedRuns.for_run(sample) is None
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".param MC_MM_SWITCH=0\n")
    assert loop.SharedRuns.for_run(nominal).root == (tmp_path / "shared_runs").resolve()


def test_a_fault_run_shares_the_runs_of_the_whole_sign_off_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "faults" / "pump_reference_half" / "run" / "spec" / "gain" / "tt"))
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".param MC_MM_SWITCH=0\n")
    assert loop.SharedRuns.for_run(nominal).root == (tmp_path / "shared_runs").resolve()


def test_second_bench_takes_the_first_run_and_a_failed_run_is_not_kept(tmp_path):
    runs = loop.SharedRuns(tmp_path / "shared")
    calls = []

    def simulate(folder, text, code=0):
        def run():
            calls.append(folder)
            (folder / "w.dat").write_text(text)
            return code, "Transient timepoints = 10\n", ""
        return run

    one, two, three = (tmp_path / name for name in ("one", "two", "three"))
    for folder in (one, two, three):
        folder.mkdir()
    assert runs.run("k1", one, "w.dat", simulate(one, "bad", code=1))[0] == 1
    assert runs.run("k1", two, "w.dat", simulate(two, "first"))[0] == 0
    code, output, _ = runs.run("k1", three, "w.dat", simulate(three, "second"))
    assert calls == [one, two]
    assert code == 0 and "run for" in output and "Transient timepoints = 10" in output
    assert (three / "w.dat").read_text() == "first"


def test_a_waiting_bench_takes_the_run_in_progress(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.SharedRuns, "POLL", 0.01)
    runs = loop.SharedRuns(tmp_path / "shared")
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    started, release = threading.Event(), threading.Event()

    def slow():
        started.set()
        release.wait()
        (one / "w.dat").write_text("slow")
        return 0, "", ""

    owner = threading.Thread(target=runs.run, args=("k", one, "w.dat", slow))
    owner.start()
    started.wait()
    result = {}
    waiter = threading.Thread(target=lambda: result.update(out=runs.run("k", two, "w.dat", pytest.fail)))
    waiter.start()
    release.set()
    owner.join()
    waiter.join()
    assert result["out"][0] == 0 and (two / "w.dat").read_text() == "slow"


def test_a_claim_left_by_a_dead_process_is_taken_over(tmp_path):
    runs = loop.SharedRuns(tmp_path / "shared")
    (runs.root / "k.claim").write_text("999999999")
    folder = tmp_path / "one"
    folder.mkdir()

    def simulate():
        (folder / "w.dat").write_text("mine")
        return 0, "", ""

    assert runs.run("k", folder, "w.dat", simulate)[0] == 0
    assert not (runs.root / "k.claim").exists() and (runs.root / "k" / "done").exists()
    assert os.path.exists(folder / "w.dat")


def test_core_slots_hold_at_most_their_count_at_once(tmp_path):
    slots = loop.CoreSlots(tmp_path, 2, 0.01)
    inside, most, lock = [0], [0], threading.Lock()
    release = threading.Event()

    def hold():
        with slots.held():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            release.wait()
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=hold) for _ in range(5)]
    for thread in threads:
        thread.start()
    while inside[0] < 2:
        pass
    release.set()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_a_hand_run_has_no_core_bound(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with loop.CoreSlots.for_run().held():
        pass
