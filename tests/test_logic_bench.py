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


# Decimal figures

def test_decimal_figures_known_answer():
    text = "return_half_period_ns = 1.4152\ngap_peak_mhz = 421.6130\ndrift_low_error_pct = -15.2224\n"
    found = logic.figures(text, ["return_half_period_ns", "gap_peak_mhz", "drift_low_error_pct"], decimal=True)
    assert found == {"return_half_period_ns": 1.4152, "gap_peak_mhz": 421.613, "drift_low_error_pct": -15.2224}


def test_decimal_figure_takes_a_whole_number():
    assert logic.figures("gap_peak_mhz = 421\n", ["gap_peak_mhz"], decimal=True) == {"gap_peak_mhz": 421.0}


@pytest.mark.parametrize("text", [
    "",
    "gap_peak_mhz = nan\n",
    "gap_peak_mhz = 4.2e2\n",
    "gap_peak_mhz = 421.6 MHz\n",
    "gap_peak_mhz = 421.6\ngap_peak_mhz = 421.6\n",
])
def test_decimal_figures_missing_garbled_or_repeated_fail(text):
    with pytest.raises(ValueError):
        logic.figures(text, ["gap_peak_mhz"], decimal=True)


def test_every_holdover_figure_is_read_from_the_bench():
    text = "".join(f"{name} = 1.0000\n" for name in logic.HOLDOVER)
    assert logic.figures(text, logic.HOLDOVER, decimal=True) == {name: 1.0 for name in logic.HOLDOVER}
    with pytest.raises(ValueError):
        logic.figures(text.replace("gap_half_period_ns = 1.0000\n", ""), logic.HOLDOVER, decimal=True)
