"""Lock bench settling rule and paused runs"""

import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402

PERIOD = lock.REFERENCE_PERIOD

RC_DECK = """\
lock pause test
v1 in 0 pulse(0 1 1n 1p 1p 4n 10n)
r1 in out 1k
c1 out 0 1p
.tran 1p 100n 0 50p
{control}
.end
"""


def edges_with_errors(errors):
    """Reference edges every period and divider edges that many seconds after each."""
    ref = 5e-9 + np.arange(len(errors)) * PERIOD
    return ref, ref + np.asarray(errors)


# Check times

def test_checks_every_ten_cycles_from_forty():
    edges = 1e-9 + np.arange(200) * PERIOD
    checks = lock.check_times(edges, 4e-6)
    cycles = [cycle for cycle, _ in checks]
    print(f"checks at cycles {cycles[:4]} ... {cycles[-1]}")
    assert cycles[:3] == [40, 50, 60]
    assert cycles[-1] == 190
    assert checks[0][1] == pytest.approx(edges[40] + PERIOD / 2)


def test_checks_stop_short_of_the_run_end():
    edges = 1e-9 + np.arange(200) * PERIOD
    stop = edges[60] + PERIOD / 4
    assert [cycle for cycle, _ in lock.check_times(edges, stop)] == [40, 50]
    assert lock.check_times(edges[:40], 4e-6) == []


def test_transient_stop_read_from_the_deck():
    body = "vvdda vdda 0 1.8\n.options method=trap klu bypass=0\n.tran 10p 2.42e-07 0 50p"
    assert lock.transient_stop(body) == pytest.approx(242e-9)
    with pytest.raises(SystemExit):
        lock.transient_stop("vvdda vdda 0 1.8\n* .tran 10p 2.42e-07")


# Settling rule

def test_settled_under_half_the_bound():
    errors = [2e-9] * 30 + [-99e-12] + [10e-12] * 19
    worst, done = lock.settled(*edges_with_errors(errors))
    assert worst == pytest.approx(99e-12)
    assert done


def test_not_settled_at_the_worst_cycle_either_end():
    late = [2e-9] * 30 + [10e-12] * 19 + [101e-12]
    early = [2e-9] * 30 + [-101e-12] + [10e-12] * 19
    for errors in (late, early):
        worst, done = lock.settled(*edges_with_errors(errors))
        assert worst == pytest.approx(101e-12)
        assert not done


def test_settled_ignores_cycles_before_the_last_twenty():
    errors = [1.5e-9] * 10 + [5e-12] * 20
    worst, done = lock.settled(*edges_with_errors(errors))
    assert worst == pytest.approx(5e-12)
    assert done


def test_settled_needs_twenty_divider_edges():
    with pytest.raises(ValueError):
        lock.settled(*edges_with_errors([0.0] * 19))


# Paused runs in ngspice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def session(tmp_path, vectors, saved=None):
    corner = SimpleNamespace(folder=tmp_path)
    control = lock.pipe_control(saved or vectors)
    return lock.Session(corner, "pause", RC_DECK.format(control=control), vectors, 0.1)


@needs_ngspice
def test_runs_in_pieces_to_the_end(tmp_path):
    vectors = ["v(in)", "v(out)"]
    with session(tmp_path, vectors) as run:
        reached = []
        for stop in (20e-9, 50e-9):
            data = run.run_to(stop)
            reached.append(data["v(out)"][0][-1])
        data = run.run_to()
    print(f"pieces reached {[f'{time * 1e9:.3f}' for time in reached]} ns and {data['v(out)'][0][-1] * 1e9:g} ns")
    assert 20e-9 < reached[0] < 20.1e-9
    assert 50e-9 < reached[1] < 50.1e-9
    assert data["v(out)"][0][-1] == pytest.approx(100e-9)

    # Compare the resumed run with the RC answer 4 ns into the fourth pulse
    t, v = data["v(out)"]
    assert np.interp(35e-9, t, v) == pytest.approx(1 - np.exp(-4), abs=0.01)
    log = (tmp_path / "pause.log").read_text()
    assert log.count("condition met") == 2
    assert "pause_piece_6_done" in log


@needs_ngspice
def test_missing_vector_fails(tmp_path):
    with pytest.raises(SystemExit):
        with session(tmp_path, ["v(in)", "v(nowhere)"], saved=["v(in)", "v(out)"]) as run:
            run.run_to(20e-9)


@needs_ngspice
def test_broken_deck_fails(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    text = RC_DECK.format(control=lock.pipe_control(["v(out)"])).replace("c1 out 0 1p", "x1 out 0 nokit_cap")
    with pytest.raises(SystemExit):
        with lock.Session(corner, "broken", text, ["v(out)"], 0.1) as run:
            run.run_to(20e-9)
