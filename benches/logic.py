#!/usr/bin/env python3
"""Logic bench"""

import fcntl
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases"
BENCH = "build/model/logic_bench"
RTL = "rtl"
RESET_TEST = "tests/logic/reset_test.sv"
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")
DECIMAL = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d+)?)$")

# Figures of the losses of the reference in lock, from the model at each corner's parameters
HOLDOVER = ["drift_peak_error_pct", "drift_low_error_pct", "drift_half_period_ns", "return_peak_mhz",
            "return_half_period_ns", "gap_peak_mhz", "gap_half_period_ns", "warm_peak_error_pct",
            "warm_half_period_ns"]


def say(text):
    print(f"logic: {text}", flush=True)


def fail(text):
    raise SystemExit(f"logic: {text}")


def figures(text, names, decimal=False):
    """The figures NAMES from 'name = value' lines, integers unless decimal; a missing, repeated or
    garbled one fails."""
    found = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = (DECIMAL if decimal else FIGURE).match(line.strip())
        if not match:
            raise ValueError(f"garbled figure line '{line.strip()}'")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = float(match.group(2)) if decimal else int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the output")
    return found


def failed_checks(text):
    """Checks that the logic bench marked as failed."""
    return sum(1 for line in text.splitlines() if line.startswith("logic_bench:   FAILED"))


def run(command, what):
    """Run a command in the project, echo its progress lines and return its output."""
    say(f"{what}: {' '.join(command)}")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{what} did not run: {error}")
    for line in result.stdout.splitlines():
        if not DECIMAL.match(line.strip()):
            print(line, flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        fail(f"{what} failed with exit code {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Build the Verilated logic and the bench around the model, one make at a time,
    # since other benches build into the same folder
    (ROOT / "build" / "model").mkdir(parents=True, exist_ok=True)
    with open(ROOT / "build" / "model" / ".make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        run(["make", "-C", "model", f"../{BENCH}"], "build")
    if not (ROOT / BENCH).is_file():
        fail(f"{BENCH} was not built")

    # Close the loops around the model
    output = run([BENCH, CASES], "logic bench")
    try:
        bench = figures(output, ["failures", "unreachable_band_flagged"])
        holdover = figures(output, HOLDOVER, decimal=True)
    except ValueError as error:
        fail(f"logic bench: {error}")
    if failed_checks(output) != bench["failures"]:
        fail(f"logic bench reports {bench['failures']} failures but marks {failed_checks(output)} checks")

    # Reset test in Icarus
    compiled = folder / "reset_test.vvp"
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / RTL).glob("*.sv"))
    if not sources:
        fail(f"no SystemVerilog in {RTL}/")
    run(["iverilog", "-g2012", "-o", str(compiled), "-s", "reset_test", *sources, RESET_TEST], "reset test build")
    output = run(["vvp", "-n", str(compiled)], "reset test")
    try:
        reset = figures(output, ["reset_unknowns"])
    except ValueError as error:
        fail(f"reset test: {error}")

    print(f"failures = {bench['failures']}")
    print(f"unreachable_band_flagged = {bench['unreachable_band_flagged']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    for name in HOLDOVER:
        print(f"{name} = {holdover[name]:.4f}")


if __name__ == "__main__":
    main()
