"""Waveform measurement tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402

RC_SECONDS = 1e-9
DELTA = 312.5e-12

RC_DECK = """\
waveform rc test
v1 in 0 pulse(0 1 1n 1p 1p 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 30n 0 5p
wrdata plain.txt v(in) v(out)
set wr_vecnames
wrdata named.txt v(in) v(out)
set wr_singlescale
wrdata single_named.txt v(in) v(out)
unset wr_vecnames
wrdata single.txt v(in) v(out)
.endc
.end
"""


# Real ngspice output

@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(RC_DECK)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", "rc.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("name", ["plain", "named", "single", "single_named"])
def test_read_wrdata_ngspice(rc_folder, name):
    data = waveform.read_wrdata(rc_folder / f"{name}.txt", ["v(in)", "v(out)"])
    assert sorted(data) == ["v(in)", "v(out)"]
    t_in, v_in = data["v(in)"]
    t_out, v_out = data["v(out)"]
    assert t_in[-1] == pytest.approx(30e-9)
    assert np.max(v_in) == pytest.approx(1.0)

    # Check input edge and RC delay
    rise_in = waveform.crossings(t_in, v_in, 0.5, "rise")
    rise_out = waveform.crossings(t_out, v_out, 0.5, "rise")
    assert rise_in[0] == pytest.approx(1.0005e-9, abs=1e-13)
    assert rise_out[0] - rise_in[0] == pytest.approx(RC_SECONDS * math.log(2), rel=0.01)

    # Check pulse widths of the source
    high, low = waveform.pulse_widths(t_in, v_in, 0.5)
    assert np.allclose(high, 4.001e-9, atol=1e-13)
    assert np.allclose(low, 5.999e-9, atol=1e-13)
    assert waveform.min_pulse(t_in, v_in, 0.5) == pytest.approx(4.001e-9, abs=1e-13)


def test_read_wrdata_layouts_agree(rc_folder):
    names = ["v(in)", "v(out)"]
    reference = waveform.read_wrdata(rc_folder / "plain.txt", names)
    for name in ["named", "single", "single_named"]:
        data = waveform.read_wrdata(rc_folder / f"{name}.txt", names)
        for vector in names:
            assert np.array_equal(data[vector][0], reference[vector][0])
            assert np.array_equal(data[vector][1], reference[vector][1])


def test_read_wrdata_header_lookup(rc_folder):
    in_order = waveform.read_wrdata(rc_folder / "named.txt", ["v(in)", "v(out)"])
    reversed_order = waveform.read_wrdata(rc_folder / "named.txt", ["v(out)", "in"])
    assert np.array_equal(reversed_order["v(out)"][1], in_order["v(out)"][1])
    assert np.array_equal(reversed_order["in"][1], in_order["v(in)"][1])
    with pytest.raises(ValueError):
        waveform.read_wrdata(rc_folder / "named.txt", ["v(missing)"])


# Garbled files

GOOD_ROWS = "0 0 0 1\n1e-9 1 1e-9 2\n2e-9 0 2e-9 1\n"
BAD_FILES = {
    "empty": "",
    "blank": "\n\n",
    "header_only": "time v(a) time v(b)\n",
    "text_row": GOOD_ROWS + "3e-9 abc 3e-9 1\n",
    "short_row": GOOD_ROWS + "3e-9 1 3e-9\n",
    "nan": GOOD_ROWS + "3e-9 nan 3e-9 1\n",
    "time_backwards": "0 0 0 1\n2e-9 1 2e-9 2\n1e-9 0 1e-9 1\n",
    "time_repeated": "0 0 0 1\n1e-9 1 1e-9 2\n1e-9 0 1e-9 1\n",
    "two_blocks": GOOD_ROWS + "\n" + GOOD_ROWS,
    "too_many_columns": "0 0 0 1 5\n1e-9 1 1e-9 2 5\n",
}


def test_read_wrdata_synthetic(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_ROWS)
    data = waveform.read_wrdata(path, ["a", "b"])
    assert np.array_equal(data["a"][1], [0, 1, 0])
    assert np.array_equal(data["b"][1], [1, 2, 1])

    # Keep each vector on its own scale
    path.write_text("time a time b\n0 0 0.5e-9 1\n1e-9 1 1.5e-9 2\n")
    data = waveform.read_wrdata(path, ["b", "a"])
    assert np.array_equal(data["b"][0], [0.5e-9, 1.5e-9])
    assert np.array_equal(data["a"][0], [0.0, 1e-9])


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_wrdata_rejects(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        waveform.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_wrong_vector_count(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_ROWS)
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["a"])
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["a", "b", "c", "d"])


# Crossings

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 2.0, 0.0, 2.0, 0.0])


def test_crossings_known_times():
    assert np.allclose(waveform.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise"), [0.25, 2.25])
    assert np.allclose(waveform.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall"), [1.75, 3.75])
    assert np.allclose(waveform.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "both"),
                       [0.25, 1.75, 2.25, 3.75])
    assert np.allclose(waveform.crossings(TRIANGLE_T, TRIANGLE_V, 1.5), [0.75, 2.75])


def test_crossings_samples_on_level():
    t = np.arange(6.0)
    assert waveform.crossings(t, [0, 1, 0, 1, 0, 0], 1, "both").size == 0
    assert np.allclose(waveform.crossings(t, [0, 1, 1, 2, 2, 2], 1, "rise"), [1.0])
    assert np.allclose(waveform.crossings(t, [2, 1, 1, 0, 0, 0], 1, "fall"), [1.0])


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_crossings_bad_edge(edge):
    with pytest.raises(ValueError):
        waveform.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, edge)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 0]),
    ([0], [0]),
])
def test_crossings_bad_waveform(t, v):
    with pytest.raises(ValueError):
        waveform.crossings(t, v, 0.5)


# Pulse widths

def square_wave(high, low, cycles, step=0.01e-9, start_low=0.35e-9):
    """Clock with given high and low times and 10 ps edges"""
    corners_t = [0.0]
    corners_v = [0.0]
    time = start_low
    for _ in range(cycles):
        corners_t += [time, time + step, time + high, time + high + step]
        corners_v += [0.0, 1.0, 1.0, 0.0]
        time += high + low
    corners_t.append(time)
    corners_v.append(0.0)
    return np.array(corners_t), np.array(corners_v)


def test_pulse_widths_duty_cycle():
    t, v = square_wave(3e-9, 7e-9, 5)
    high, low = waveform.pulse_widths(t, v, 0.5)
    assert high.size == 5 and low.size == 4
    assert np.allclose(high, 3e-9, atol=1e-15)
    assert np.allclose(low, 7e-9, atol=1e-15)


def test_pulse_widths_window_drops_partial_pulses():
    t, v = square_wave(3e-9, 7e-9, 5)
    high, low = waveform.pulse_widths(t, v, 0.5, start=2e-9, stop=31e-9)
    assert high.size == 2 and low.size == 3
    assert np.allclose(high, 3e-9, atol=1e-15)
    assert np.allclose(low, 7e-9, atol=1e-15)


@pytest.mark.parametrize("high, low, expected", [
    (1.2e-9, 2.0e-9, 1.2e-9),
    (2.0e-9, 1.2e-9, 1.2e-9),
])
def test_min_pulse_either_level(high, low, expected):
    t, v = square_wave(high, low, 4)
    assert waveform.min_pulse(t, v, 0.5) == pytest.approx(expected, abs=1e-15)


def segments_wave(first_level, durations, edge=1e-12):
    """Alternating levels held for the given durations"""
    t = [0.0]
    v = [first_level]
    level = first_level
    time = 0.0
    for duration in durations:
        time += duration
        t += [time, time + edge]
        level = 1.0 - level
        v += [1.0 - level, level]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("first_level", [0.0, 1.0])
def test_min_pulse_single_glitch_in_both_orders(first_level):
    durations = [1e-9, 2.5e-9, 2.5e-9, 0.9e-9, 2.5e-9, 2.5e-9, 1.5e-9]
    t, v = segments_wave(first_level, durations)
    high, low = waveform.pulse_widths(t, v, 0.5)
    glitch = high if first_level == 0.0 else low
    assert np.min(glitch) == pytest.approx(0.9e-9, abs=1e-15)
    assert waveform.min_pulse(t, v, 0.5) == pytest.approx(0.9e-9, abs=1e-15)


def test_min_pulse_needs_two_crossings():
    t, v = square_wave(3e-9, 7e-9, 3)
    with pytest.raises(ValueError):
        waveform.min_pulse(t, v, 0.5, start=1e-9, stop=5e-9)
    with pytest.raises(ValueError):
        waveform.min_pulse(t, np.zeros_like(v), 0.5)
    with pytest.raises(ValueError):
        waveform.min_pulse(t, v, 0.5, start=5e-9, stop=1e-9)


# Frequency and fractional patterns

def flying_adder_edges(word, periods, first=1e-9):
    """Rising edges from a first-order accumulator of quarter steps"""
    quarters = int(round(word * 4))
    accumulator = 0
    half_periods = []
    for _ in range(2 * periods):
        accumulator += quarters % 4
        carry, accumulator = divmod(accumulator, 4)
        half_periods.append((quarters // 4 + carry) * DELTA)
    period_lengths = np.add.reduceat(half_periods, np.arange(0, 2 * periods, 2))
    return first + np.concatenate([[0.0], np.cumsum(period_lengths)])


def test_mean_frequency():
    edges = 3e-9 + 2.5e-9 * np.arange(11)
    assert waveform.mean_frequency(edges) == pytest.approx(400e6, rel=1e-12)
    for bad in ([], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0, np.nan]):
        with pytest.raises(ValueError):
            waveform.mean_frequency(bad)


@pytest.mark.parametrize("word", [4, 4.5, 5.25, 5.75, 7.25])
def test_whole_cycle_frequency_is_exact(word):
    edges = flying_adder_edges(word, 40)
    whole = waveform.whole_cycle_edges(edges, word)
    periods = waveform.cycle_periods(word)
    assert whole.size == 1 + (40 // periods) * periods
    assert np.array_equal(whole, edges[: whole.size])
    error = waveform.frequency_error_pct(waveform.mean_frequency(whole), word)
    assert abs(error) < 1e-9


def test_partial_pattern_would_miss():
    edges = flying_adder_edges(5.25, 9)
    error = waveform.frequency_error_pct(waveform.mean_frequency(edges), 5.25)
    assert abs(error) > 0.1


@pytest.mark.parametrize("word, periods", [
    (4, 1), (4.25, 16), (4.5, 8), (5, 4), (5.25, 16), (6, 2), (8, 1),
])
def test_cycle_periods(word, periods):
    assert waveform.cycle_periods(word) == periods


@pytest.mark.parametrize("word", [4.1, 0, -4, math.nan])
def test_cycle_periods_bad_word(word):
    with pytest.raises(ValueError):
        waveform.cycle_periods(word)


def phase_delayed_edges(word, periods, delays):
    """Flying-adder rising edges, each late by the fixed delay of the phase it fires on."""
    edges = flying_adder_edges(word, periods)
    steps = np.round((edges - edges[0]) / DELTA).astype(int)
    return edges + np.asarray(delays)[steps % 8]


@pytest.mark.parametrize("delays", [
    [20e-12, 0, 0, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, -15e-12, 0, 30e-12],
])
def test_whole_cycle_frequency_cancels_phase_delays(delays):
    edges = phase_delayed_edges(5.25, 20, delays)
    whole = waveform.whole_cycle_edges(edges, 5.25)
    assert whole.size == 17
    error = waveform.frequency_error_pct(waveform.mean_frequency(whole), 5.25)
    print(f"whole cycle {error:.2e}%")
    assert abs(error) < 1e-9


def test_whole_patterns_keep_a_phase_delay():
    # Take ten whole fractional patterns of two periods, which end on another phase than they start
    edges = phase_delayed_edges(5.25, 20, [phase * 5e-12 for phase in range(8)])
    partial = edges[:21]
    error = waveform.frequency_error_pct(waveform.mean_frequency(partial), 5.25)
    assert abs(error) > 0.01


def test_whole_cycle_edges_too_short():
    edges = flying_adder_edges(5.25, 15)
    with pytest.raises(ValueError):
        waveform.whole_cycle_edges(edges, 5.25)
    with pytest.raises(ValueError):
        waveform.whole_cycle_edges([], 4)
    assert waveform.whole_cycle_edges(flying_adder_edges(5.25, 16), 5.25).size == 17
    assert waveform.whole_cycle_edges([1e-9, 3.5e-9, 6e-9], 4).size == 3


def test_frequency_error_pct():
    assert waveform.frequency_error_pct(400e6, 4) == pytest.approx(0.0, abs=1e-12)
    assert waveform.frequency_error_pct(404e6, 4) == pytest.approx(1.0)
    assert waveform.frequency_error_pct(396e6, 4) == pytest.approx(-1.0)
    assert waveform.frequency_error_pct(1600e6 / 5.25 * 1.002, 5.25) == pytest.approx(0.2)
    for word in (0, -4, math.nan):
        with pytest.raises(ValueError):
            waveform.frequency_error_pct(400e6, word)


# Phase error

REFERENCE = 20e-9 * np.arange(30)


def test_phase_errors_sign_and_pairing():
    offsets = np.array([100e-12, -50e-12, 30e-12, -2e-9, 0.0])
    feedback = REFERENCE[3:8] + offsets
    assert np.allclose(waveform.phase_errors(REFERENCE, feedback), offsets, atol=1e-18)

    # Feedback before the first reference edge
    early = waveform.phase_errors(REFERENCE[2:], [39e-9])
    assert early == pytest.approx([-1e-9])


@pytest.mark.parametrize("late_error", [150e-12, -150e-12])
def test_worst_phase_error_both_signs(late_error):
    errors = np.full(30, 20e-12)
    errors[-5] = late_error
    errors[-12] = -late_error / 3
    worst = waveform.worst_phase_error(REFERENCE, REFERENCE + errors)
    assert worst == pytest.approx(150e-12, rel=1e-9)


@pytest.mark.parametrize("position, expected", [(-21, 60e-12), (-20, 900e-12)])
def test_worst_phase_error_window(position, expected):
    errors = np.full(30, 60e-12)
    errors[position] = 900e-12
    errors[0] = -2e-9
    worst = waveform.worst_phase_error(REFERENCE, REFERENCE + errors, last=20)
    assert worst == pytest.approx(expected, rel=1e-9)


def test_worst_phase_error_too_few_edges():
    with pytest.raises(ValueError):
        waveform.worst_phase_error(REFERENCE, REFERENCE[:19] + 1e-12, last=20)
    with pytest.raises(ValueError):
        waveform.phase_errors([], REFERENCE)


# Cycle counts

SLOW = 1e-9 + 20e-9 * np.arange(6)
FAST = 0.3e-9 + 2.5e-9 * np.arange(60)


def test_cycle_counts_locked():
    assert np.array_equal(waveform.cycle_counts(FAST, SLOW), [8] * 5)
    assert waveform.count_error(FAST, SLOW) == 0
    assert waveform.count_error(FAST, SLOW, ratio=4) == 4


def test_cycle_counts_edge_on_boundary():
    fast = 2.5e-9 * np.arange(40)
    slow = 20e-9 * np.arange(4)
    assert np.array_equal(waveform.cycle_counts(fast, slow), [8, 8, 8])
    assert np.array_equal(waveform.cycle_counts([0.0, 3e-9, 6e-9, 9e-9], [0.0, 10e-9]), [4])
    assert np.array_equal(waveform.cycle_counts([1e-9, 4e-9, 7e-9, 10e-9], [0.0, 10e-9]), [3])


@pytest.mark.parametrize("order", [(6, 9), (9, 6)])
def test_count_error_worst_in_both_orders(order):
    fast = []
    for index, count in enumerate([8, order[0], 8, order[1], 8]):
        fast.extend(SLOW[index] + 0.1e-9 + (19.5e-9 / count) * np.arange(count))
    assert np.array_equal(waveform.cycle_counts(fast, SLOW), [8, order[0], 8, order[1], 8])
    assert waveform.count_error(fast, SLOW) == 2


def test_cycle_counts_bad_input():
    with pytest.raises(ValueError):
        waveform.cycle_counts(FAST, SLOW[:1])
    with pytest.raises(ValueError):
        waveform.cycle_counts(FAST[::-1], SLOW)


# Charge and power

def test_net_charge_constant_and_ramp():
    t = np.linspace(0, 10e-9, 11)
    assert waveform.net_charge(t, np.full(11, 1e-3), 2e-9, 4e-9) == pytest.approx(2e-12)
    assert waveform.net_charge(t, np.full(11, -1e-3), 2e-9, 4e-9) == pytest.approx(-2e-12)

    # Ramp with window ends between samples
    ramp = t * 1e6
    expected = 1e6 * ((3.5e-9) ** 2 - (1.5e-9) ** 2) / 2
    assert waveform.net_charge(t, ramp, 1.5e-9, 3.5e-9) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1e-9, 4e-9), (2e-9, 11e-9), (4e-9, 2e-9)])
def test_net_charge_bad_window(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        waveform.net_charge(t, np.ones(11), start, stop)


def test_average_power_uneven_samples():
    t = np.concatenate([np.linspace(0, 5e-9, 51), np.linspace(5.1e-9, 10e-9, 3)])
    current = np.where(t <= 5e-9, 0.0, 2e-3)
    current[50] = 0.0
    power = waveform.average_power(t, current, 1.8, 0.0, 10e-9)
    expected = 1.8 * (2e-3 * (10e-9 - 5.1e-9) + 1e-3 * 0.1e-9) / 10e-9
    assert power == pytest.approx(expected, rel=1e-12)

    volts = np.full_like(t, 1.8)
    assert waveform.average_power(t, current, volts, 0.0, 10e-9) == pytest.approx(expected)
    with pytest.raises(ValueError):
        waveform.average_power(t, current, volts[:-1], 0.0, 10e-9)
    with pytest.raises(ValueError):
        waveform.average_power(t, current, math.nan, 0.0, 10e-9)


# Pump correction

def test_correction_ratio():
    step = 200e-12
    current = 100e-6
    assert waveform.correction_ratio(current * step, current, step) == pytest.approx(1.0)
    assert waveform.correction_ratio(-current * step, current, step) == pytest.approx(-1.0)
    assert waveform.correction_ratio(current * step / 2, current, step) == pytest.approx(0.5)
    for bad in [(1e-14, 0.0, step), (1e-14, current, 0.0), (math.nan, current, step)]:
        with pytest.raises(ValueError):
            waveform.correction_ratio(*bad)


# Edge placement, duty cycle and spurs

def square(edges_high, edges_low, stop, slope=20e-12, step=1e-12):
    """A 0 to 1 square wave with linear edges, rising at edges_high and falling at edges_low."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in zip(edges_high, edges_low):
        v = np.maximum(v, np.clip((t - rise) / slope + 0.5, 0, 1) * np.clip((fall - t) / slope + 0.5, 0, 1))
    return t, v


def test_mean_step_whole_groups():
    # Pattern 4, 4, 4, 5 steps repeated, with a stray edge that is not a whole group
    steps = [4, 4, 4, 5] * 3 + [9]
    edges = np.concatenate([[0], np.cumsum(steps)]) * DELTA
    assert waveform.mean_step(edges, 4, DELTA) == pytest.approx(4.25)
    assert waveform.mean_step(edges[:5], 1, DELTA) == pytest.approx(4.25)
    assert waveform.mean_step(edges[:3], 1, DELTA) == pytest.approx(4.0)


def test_mean_step_refuses_bad_input():
    with pytest.raises(ValueError):
        waveform.mean_step([0, DELTA, 2 * DELTA], 4, DELTA)
    with pytest.raises(ValueError):
        waveform.mean_step([0, 2 * DELTA, DELTA], 1, DELTA)
    with pytest.raises(ValueError):
        waveform.mean_step([0, DELTA], 1, 0)


def test_placement_errors_known_offsets():
    # Rising edges sit 37 ps after whole steps and falling ones 12 ps, with one rising edge 6 ps late
    whole = np.arange(0, 80, 4) * DELTA
    rising = whole[::2] + 37e-12
    falling = whole[1::2] + 12e-12
    rising[3] += 6e-12
    errors = waveform.placement_errors(rising, falling, DELTA)
    worst = np.max(np.abs(errors))
    assert worst == pytest.approx(6e-12 * (1 - 1 / rising.size), abs=0.1e-12)
    assert np.max(np.abs(errors[rising.size:])) < 1e-15

    # A late falling edge shows up in the falling set only, in either order of the two sets
    falling[5] -= 9e-12
    errors = waveform.placement_errors(falling, rising, DELTA)
    assert np.argmax(np.abs(errors)) == 5
    assert np.max(np.abs(errors)) == pytest.approx(9e-12 * (1 - 1 / falling.size), abs=0.1e-12)


def test_placement_errors_wrap_at_half_step():
    # A mean offset near half a step must not split the edges between two whole numbers
    rising = np.arange(10) * 4 * DELTA + DELTA / 2 + np.array([3, -3] * 5) * 1e-12
    falling = np.arange(10) * 4 * DELTA + 2 * DELTA
    errors = waveform.placement_errors(rising, falling, DELTA)
    assert np.max(np.abs(errors)) == pytest.approx(3e-12, abs=0.01e-12)


def test_placement_errors_refuse_bad_input():
    with pytest.raises(ValueError):
        waveform.placement_errors([0.0], [1e-9, 2e-9], DELTA)
    with pytest.raises(ValueError):
        waveform.placement_errors([0.0, np.nan], [1e-9, 2e-9], DELTA)
    with pytest.raises(ValueError):
        waveform.placement_errors([0.0, 1e-9], [1e-9, 2e-9], -DELTA)


def test_duty_cycle_known_answer():
    # High for 4 steps and low for 5, so 4/9
    period = 9 * DELTA
    rises = np.arange(1, 12) * period
    t, v = square(rises, rises + 4 * DELTA, 13 * period)
    assert waveform.duty_cycle(t, v, 0.5) == pytest.approx(4 / 9, abs=1e-3)
    assert waveform.duty_cycle(t, 1 - v, 0.5) == pytest.approx(5 / 9, abs=1e-3)


def test_duty_cycle_refuses_short_window():
    t, v = square([1e-9], [2e-9], 4e-9)
    with pytest.raises(ValueError):
        waveform.duty_cycle(t, v, 0.5)


def test_strongest_spur_two_period_pattern():
    # W = 5.25 on whole steps: half-periods 5, 5, 5, 6 give periods of 10 and 11 steps, so the
    # strongest fractional line sits half the mean output frequency from the carrier
    steps = [5, 5, 5, 6] * 12
    edges = np.concatenate([[2e-9], 2e-9 + np.cumsum(steps) * DELTA])
    t, v = square(edges[0::2], edges[1::2], edges[-1] + 1e-9)
    carrier = 1 / (2 * 5.25 * DELTA)
    offset = waveform.strongest_spur(t, v, 0.5, carrier, 1e-9, edges[-1])
    assert offset == pytest.approx(carrier / 2, rel=0.02)


def test_strongest_spur_refuses_bad_input():
    t, v = square([1e-9, 3e-9], [2e-9, 4e-9], 5e-9)
    with pytest.raises(ValueError):
        waveform.strongest_spur(t, v, 0.5, 500e6, 0, 5e-9)
    with pytest.raises(ValueError):
        waveform.strongest_spur(t, v, 0.5, -1, 0, 5e-9)


def test_strongest_spur_single_repeat():
    # One repeat of two output periods still puts the fractional line on a bin of its own
    steps = [5, 5, 5, 6, 5]
    edges = np.concatenate([[2e-9], 2e-9 + np.cumsum(steps) * DELTA])
    t, v = square(edges[0::2], edges[1::2], edges[-1] + 1e-9)
    carrier = 1 / (2 * 5.25 * DELTA)
    offset = waveform.strongest_spur(t, v, 0.5, carrier, 1e-9, edges[-1])
    assert offset == pytest.approx(carrier / 2, rel=0.05)


# ngspice raw files

def raw_file(path, names, records, flags="real", cut=0):
    """A binary raw file of the given records, less `cut` bytes at the end."""
    header = [f"Title: raw test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", "No. Points: 0", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.asarray(records, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_read_raw_known_answer(tmp_path):
    records = [[0.0, 0.0, 1.8], [1e-9, 0.5, 1.7], [2e-9, 0.9, 1.6]]
    path = raw_file(tmp_path / "a.raw", ["time", "v(ref)", "v(fb)"], records)
    data = waveform.read_raw(path, ["v(fb)", "V(REF)"])
    assert np.array_equal(data["v(fb)"][1], [1.8, 1.7, 1.6])
    assert np.array_equal(data["V(REF)"][1], [0.0, 0.5, 0.9])
    assert np.array_equal(data["v(fb)"][0], [0.0, 1e-9, 2e-9])


def test_read_raw_leaves_a_cut_record_out(tmp_path):
    records = [[0.0, 0.0], [1e-9, 0.5], [2e-9, 0.9]]
    path = raw_file(tmp_path / "a.raw", ["time", "v(out)"], records, cut=3)
    t, v = waveform.read_raw(path, ["v(out)"])["v(out)"]
    assert np.array_equal(t, [0.0, 1e-9])


@pytest.mark.parametrize("change", ["missing vector", "no data", "complex", "short list", "no time"])
def test_read_raw_bad_input_fails(tmp_path, change):
    names, records, flags, wanted = ["time", "v(out)"], [[0.0, 0.0], [1e-9, 0.5]], "real", ["v(out)"]
    if change == "missing vector":
        wanted = ["v(nowhere)"]
    if change == "complex":
        flags = "complex"
    if change == "no time":
        names = ["v(out)", "time"]
    path = raw_file(tmp_path / "a.raw", names, records, flags)
    if change == "no data":
        path.write_bytes(path.read_bytes().replace(b"Binary:\n", b""))
    if change == "short list":
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(ValueError):
        waveform.read_raw(path, wanted)
    with pytest.raises(ValueError):
        waveform.read_raw(tmp_path / "missing.raw", ["v(out)"])


# Edges out of pattern

def all_edges(word, half_periods, first=1e-9):
    """Rising and falling edges of a first-order accumulator of quarter steps"""
    quarters = int(round(word * 4))
    accumulator, lengths = 0, []
    for _ in range(half_periods):
        accumulator += quarters % 4
        carry, accumulator = divmod(accumulator, 4)
        lengths.append((quarters // 4 + carry) * DELTA)
    return first + np.concatenate([[0.0], np.cumsum(lengths)])


@pytest.mark.parametrize("word", [4, 4.25, 4.5, 4.75, 6])
def test_edge_errors_clean_pattern(word):
    assert waveform.edge_errors(all_edges(word, 64), word, DELTA) == 0


def test_edge_errors_counts_a_lost_edge():
    edges = all_edges(4.25, 64)
    # a cell that fires a ring period late merges one half-period with the next 8 steps
    late = edges.copy()
    late[20:] += 8 * DELTA
    late = np.delete(late, 21)
    assert waveform.edge_errors(late, 4.25, DELTA) >= 1
    assert waveform.edge_errors(np.delete(edges, 30), 4.25, DELTA) == 1


def test_edge_errors_counts_an_extra_edge():
    edges = all_edges(4.5, 40)
    extra = np.sort(np.append(edges, edges[10] + 2 * DELTA))
    assert waveform.edge_errors(extra, 4.5, DELTA) == 2


def test_edge_errors_keeps_duty_skew():
    # half-periods 40 ps long or short stay in the pattern
    edges = all_edges(4, 40)
    edges[1::2] += 40e-12
    assert waveform.edge_errors(edges, 4, DELTA) == 0


def test_edge_errors_bad_input():
    for bad in ([], [1e-9], [2e-9, 1e-9], [0, np.nan]):
        with pytest.raises(ValueError):
            waveform.edge_errors(bad, 4.25, DELTA)
    with pytest.raises(ValueError):
        waveform.edge_errors(all_edges(4, 8), 4, 0)
