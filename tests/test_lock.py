"""Lock bench settling rule and paused runs"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402
import simulation  # noqa: E402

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


def test_progress_checks_every_five_cycles_up_to_the_end():
    edges = 1e-9 + np.arange(201) * PERIOD
    checks = lock.check_times(edges, 4e-6, lock.PROGRESS_CYCLES, lock.PROGRESS_CYCLES)
    cycles = [cycle for cycle, _ in checks]
    print(f"progress at cycles {cycles[:3]} ... {cycles[-1]}")
    assert cycles[:3] == [5, 10, 15]
    assert cycles[-1] == 195
    assert all(moment < 4e-6 for _, moment in checks)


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


# Tile clock duty

def square_wave(high, low, cycles, start=1e-9, edge=20e-12, points=40):
    """A trapezoid clock with the given high and low times between half-level crossings."""
    times, levels, moment = [0.0], [0.0], start
    for _ in range(cycles):
        for width, level in ((high, 1.0), (low, 0.0)):
            ramp = np.linspace(moment - edge / 2, moment + edge / 2, points)
            times += list(ramp)
            levels += list(np.linspace(1 - level, level, points))
            moment += width
    return np.array(times), np.array(levels)


def test_duty_figures_on_a_known_clock():
    step = lock.RING_PERIOD / 8
    t, v = square_wave(4.047 * step, 3.953 * step, 40)
    found = lock.duty_figures(t, v, 0.5, 5e-9, t[-1])
    print(f"high {found['duty_high_steps']:.4f} steps, low {found['duty_low_steps']:.4f} steps, "
          f"{found['duty_difference_ps']:+.2f} ps apart")
    assert found["duty_high_steps"] == pytest.approx(4.047, abs=1e-4)
    assert found["duty_low_steps"] == pytest.approx(3.953, abs=1e-4)
    assert found["duty_difference_ps"] == pytest.approx(0.094 * step * 1e12, abs=0.05)


def test_duty_figures_need_a_whole_high_and_low_time():
    step = lock.RING_PERIOD / 8
    t, v = square_wave(4 * step, 4 * step, 40)
    with pytest.raises(SystemExit):
        lock.duty_figures(t, v, 0.5, 5e-9, 5e-9 + 3 * step)


# Streamed runs in ngspice

def stream(tmp_path, vectors, saved=None, stop="100n"):
    corner = SimpleNamespace(folder=tmp_path)
    control = simulation.stream_control(saved or vectors)
    text = RC_DECK.format(control=control).replace(".tran 1p 100n 0 50p", f".tran 1p {stop} 0 50p")
    return simulation.Stream(corner, "stream", text, vectors, 0.1)


def test_streams_to_the_end(tmp_path):
    vectors = ["v(in)", "v(out)"]
    with stream(tmp_path, vectors) as run:
        early = run.run_to(20e-9, poll=0.05)
        data = run.run_to(poll=0.05)
    print(f"first look reached {early['v(out)'][0][-1] * 1e9:.3f} ns, the end {data['v(out)'][0][-1] * 1e9:g} ns")
    assert early["v(out)"][0][-1] > 20e-9
    assert data["v(out)"][0][-1] == pytest.approx(100e-9)

    # Compare with the RC answer 4 ns into the fourth pulse
    t, v = data["v(out)"]
    assert np.interp(35e-9, t, v) == pytest.approx(1 - np.exp(-4), abs=0.01)
    t, v = lock.until(data, 35e-9)["v(in)"]
    assert t[-1] <= 35e-9


def test_stopped_once_seen(tmp_path):
    with stream(tmp_path, ["v(out)"], stop="200u") as run:
        data = run.run_to(50e-9, poll=0.05)
    reached = data["v(out)"][0][-1]
    print(f"stopped after {reached * 1e9:.1f} ns of 200 us")
    assert 50e-9 < reached < 200e-6
    assert run.stopped


def test_missing_vector_fails(tmp_path):
    with pytest.raises(SystemExit):
        with stream(tmp_path, ["v(in)", "v(nowhere)"], saved=["v(in)", "v(out)"]) as run:
            run.run_to(20e-9, poll=0.05)


def test_broken_deck_fails(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    text = RC_DECK.format(control=simulation.stream_control(["v(out)"])).replace("c1 out 0 1p", "x1 out 0 nokit_cap")
    with pytest.raises(SystemExit):
        with simulation.Stream(corner, "broken", text, ["v(out)"], 0.1) as run:
            run.run_to(20e-9, poll=0.05)


def test_run_that_ends_early_fails(tmp_path):
    with pytest.raises(SystemExit):
        with stream(tmp_path, ["v(out)"], stop="10n") as run:
            run.run_to(20e-9, poll=0.05)
