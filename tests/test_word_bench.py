"""Word bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import word  # noqa: E402

VDD = 1.8
STEP = word.STEP
PERIOD = 8 * STEP


def square(t, rises, width):
    """A 0 to VDD wave high for width after each rise, 10 ps edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.interp(t, [rise - 10e-12, rise, rise + width, rise + width + 10e-12], [0, VDD, VDD, 0],
                                    left=0, right=0))
    return v


def phases_and_armings(armings):
    """Ideal ring phases, with each cell's armed bit falling at the given times and rising 1 ns later."""
    t = np.arange(0, 40e-9, 2e-12)
    data = {}
    for phase in range(8):
        rises = 1e-9 + phase * STEP + PERIOD * np.arange(16)
        data[f"v(ph{phase})"] = (t, square(t, rises, PERIOD / 2))
        armed = square(t, armings.get(phase, []), 1e-9)
        data[f"v(xselector.armedb{phase})"] = (t, VDD - armed)
    return data


def test_arming_slack_known_answer():
    # phase 3 rises at 1 ns + 3 steps + k periods; arm it 150 ps before its third rise
    rise = 1e-9 + 3 * STEP + 2 * PERIOD
    data = phases_and_armings({3: [rise - 150e-12], 5: [1e-9 + 5 * STEP + PERIOD - 400e-12]})
    assert word.arming_slack(data, VDD / 2, 0, 40e-9) == pytest.approx(150e-12, abs=3e-12)


def test_arming_slack_window():
    rise = 1e-9 + 3 * STEP + 2 * PERIOD
    # the arming of phase 3 lies before the window, so phase 5's 200 ps is the least
    later = 1e-9 + 5 * STEP + 3 * PERIOD - 200e-12
    data = phases_and_armings({3: [rise - 150e-12], 5: [later]})
    slack = word.arming_slack(data, VDD / 2, rise + 1e-9, 40e-9)
    assert slack == pytest.approx(200e-12, abs=3e-12)


def test_arming_slack_without_armings_fails():
    with pytest.raises(SystemExit):
        word.arming_slack(phases_and_armings({}), VDD / 2, 0, 40e-9)


def test_run_length_holds_a_whole_cycle():
    for value in (4, 4.25, 4.5, 4.75, 5.25, 5.75, 6):
        stop = word.run_length(90e-9, value)
        cycle = word.waveform.cycle_periods(value) * 2 * value * STEP
        assert word.START + cycle < stop <= 90e-9


def test_run_length_keeps_a_shorter_deck():
    assert word.run_length(40e-9, 4.75) == 40e-9
