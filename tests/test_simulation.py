"""Corner simulation tests"""

import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import simulation  # noqa: E402


def test_figures_known_answer():
    print("reading figures from a log")
    log = "f_b0_v800 = 259.734\nICP_C2 = 1.6e+01\n  kvco_400 = -3.5E2 \nnote = ok\n"
    found = simulation.figures(log)
    assert found == {"f_b0_v800": pytest.approx(259.734), "icp_c2": 16.0, "kvco_400": -350.0}


def test_stepping_warnings_are_no_failure():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
           "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op finished successfully\n")
    assert simulation.problems(log) == []


def test_last_method_failing_is_a_failure():
    log = "Warning: source stepping failed\ndoAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
    assert simulation.problems(log) == ["run simulation(s) aborted"]


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "run simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                                  "meas tran ta when v(ph0)=0.9 rise=1 failed!", "Error: measure ta failed"])
def test_failure_lines(line):
    assert simulation.problems("ok = 1\n" + line + "\n") == [line.strip()]


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        simulation.Corner()


def use_ledger(monkeypatch, ledger, budget):
    """Point the memory ledger at a test file with a fixed budget and a short poll."""
    monkeypatch.setattr(simulation, "MEMORY_LEDGER", ledger)
    monkeypatch.setattr(simulation, "MEMORY_POLL", 0.01)
    monkeypatch.setattr(simulation, "memory_budget", lambda: budget)


def test_memory_reservation_waits_for_room(monkeypatch, tmp_path):
    import threading
    print("holding 3 of 5 GB, then asking for 3 more")
    use_ledger(monkeypatch, tmp_path / "ledger", 5.0)
    order = []
    first_held, release_first = threading.Event(), threading.Event()

    def first():
        with simulation.reserve(3):
            order.append("first in")
            first_held.set()
            release_first.wait(5)
            order.append("first out")

    def second():
        first_held.wait(5)
        with simulation.reserve(3):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    first_held.wait(5)
    for _ in range(50):
        if (tmp_path / "ledger").read_text().count("\n") == 1:
            break
    release_first.set()
    for thread in threads:
        thread.join(10)
    assert order == ["first in", "first out", "second in"]
    assert (tmp_path / "ledger").read_text() == ""


def test_memory_of_a_dead_process_is_freed(monkeypatch, tmp_path):
    print("a reservation left by a process that ended")
    ledger = tmp_path / "ledger"
    ledger.write_text("999999999:stale 4\n")
    monkeypatch.setattr(simulation, "MEMORY_LEDGER", ledger)
    monkeypatch.setattr(simulation, "MEMORY_POLL", 0.01)
    monkeypatch.setattr(simulation, "memory_budget", lambda: 5.0)
    with simulation.reserve(3):
        assert "stale" not in ledger.read_text()


def test_memory_reservation_is_capped_at_the_budget(monkeypatch, tmp_path):
    print("a run larger than the machine still runs alone")
    monkeypatch.setattr(simulation, "MEMORY_LEDGER", tmp_path / "ledger")
    monkeypatch.setattr(simulation, "memory_budget", lambda: 5.0)
    with simulation.reserve(12):
        assert (tmp_path / "ledger").read_text().split()[1] == "5"


@pytest.mark.parametrize("held, waiting, need, admitted", [
    (10.0, [], 3.5, True),
    (16.0, [3.5], 2.5, False),
    (16.0, [3.5], 3.5, True),
    (16.0, [1.0], 2.5, True),
    (17.0, [], 3.5, False),
    (12.0, [3.5, 3.5], 1.0, True),
    (12.0, [3.5, 3.5], 2.5, False),
])
def test_larger_waiting_runs_go_first(held, waiting, need, admitted):
    print(f"holding {held} of 20 GB, {waiting} waiting, asking for {need}")
    assert simulation.admits(held, [(size, 0) for size in waiting], need, 20.0) is admitted


@pytest.mark.parametrize("waiting, need, priority, admitted", [
    ([(1.0, 1)], 3.5, 0, False),
    ([(1.0, 1)], 1.0, 1, True),
    ([(3.5, 0)], 1.0, 1, True),
    ([(3.5, 1)], 1.0, 1, False),
    ([(3.5, 0), (1.0, 1)], 2.5, 0, False),
])
def test_critical_waiting_runs_go_first(waiting, need, priority, admitted):
    print(f"holding 16 of 20 GB, {waiting} waiting, asking for {need} at priority {priority}")
    assert simulation.admits(16.0, waiting, need, 20.0, priority) is admitted


def test_rank_of_a_token():
    assert simulation.rank("123:abc:1") == 1
    assert simulation.rank("123:abc:1:want") == 1
    assert simulation.rank("123:abc:0:want") == 0
    assert simulation.rank("123:holder") == 0


def test_a_waiting_run_keeps_smaller_ones_out(monkeypatch, tmp_path):
    import threading
    print("a 4 GB run waits for room, and a 2 GB run that would fit beside the holder waits behind it")
    ledger = tmp_path / "ledger"
    use_ledger(monkeypatch, ledger, 6.0)
    order = []
    first_held, release_first = threading.Event(), threading.Event()

    def first():
        with simulation.reserve(3):
            first_held.set()
            release_first.wait(5)
            order.append("first out")

    def large():
        with simulation.reserve(4):
            order.append("large in")

    def small():
        with simulation.reserve(2):
            order.append("small in")

    holder = threading.Thread(target=first)
    holder.start()
    first_held.wait(5)
    waiting = threading.Thread(target=large)
    waiting.start()
    for _ in range(500):
        if ":want" in ledger.read_text():
            break
        time.sleep(0.01)
    late = threading.Thread(target=small)
    late.start()
    time.sleep(0.2)
    assert "small in" not in order
    release_first.set()
    for thread in (holder, waiting, late):
        thread.join(10)
    assert order.index("first out") < order.index("large in")
    assert ledger.read_text() == ""


def test_an_interrupted_wait_leaves_no_request(monkeypatch, tmp_path):
    print("a run that is stopped while it waits for memory takes its waiting mark out of the ledger")
    ledger = tmp_path / "ledger"
    use_ledger(monkeypatch, ledger, 2.0)
    ledger.write_text(f"{os.getpid()}:holder 2\n")

    def interrupt(_seconds):
        raise KeyboardInterrupt

    monkeypatch.setattr(simulation.time, "sleep", interrupt)
    with pytest.raises(KeyboardInterrupt):
        with simulation.reserve(1):
            pass
    assert ledger.read_text() == f"{os.getpid()}:holder 2\n"
