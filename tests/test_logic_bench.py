"""Logic bench script tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

NAMES = ["failures", "unreachable_band_flagged"]

BENCH_OUTPUT = """\
logic_bench: case cold start, typical blocks
logic_bench:   ok      typical: calibrated and locked
logic_bench:   FAILED  typical: band 4, the band nearest 400 MHz
logic_bench: case unreachable band
logic_bench:   FAILED  cal_fail rises
unreachable_band_flagged = 0
failures = 2
"""


# Figures

def test_figures_known_answer():
    found = logic.figures(BENCH_OUTPUT, NAMES)
    assert found == {"failures": 2, "unreachable_band_flagged": 0}


def test_figures_in_either_order():
    text = "failures = 7\nunreachable_band_flagged = 1\n"
    assert logic.figures(text, NAMES) == {"failures": 7, "unreachable_band_flagged": 1}
    text = "unreachable_band_flagged = 1\nfailures = 7\n"
    assert logic.figures(text, NAMES) == {"failures": 7, "unreachable_band_flagged": 1}


def test_figures_ignore_other_lines():
    text = "logic_bench: failures = 9 in a sentence\nreset_unknowns = 3\n"
    assert logic.figures(text, ["reset_unknowns"]) == {"reset_unknowns": 3}


@pytest.mark.parametrize("text", [
    "unreachable_band_flagged = 1\n",
    "",
    "failures =\nunreachable_band_flagged = 1\n",
    "failures = three\nunreachable_band_flagged = 1\n",
    "failures = 2.5\nunreachable_band_flagged = 1\n",
    "failures = 2\nfailures = 2\nunreachable_band_flagged = 1\n",
])
def test_figures_missing_garbled_or_repeated_fail(text):
    with pytest.raises(ValueError):
        logic.figures(text, NAMES)


def test_failed_checks_counts_marked_lines():
    assert logic.failed_checks(BENCH_OUTPUT) == 2
    assert logic.failed_checks("logic_bench:   ok      all good\n") == 0


# Runs

def test_run_fails_on_a_failing_command():
    with pytest.raises(SystemExit):
        logic.run(["false"], "a failing command")


def test_run_fails_on_a_missing_program():
    with pytest.raises(SystemExit):
        logic.run(["build/missing/no_such_bench"], "a missing program")


def test_run_returns_the_output():
    assert logic.run(["echo", "failures = 0"], "echo") == "failures = 0\n"
