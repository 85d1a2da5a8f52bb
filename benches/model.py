#!/usr/bin/env python3
"""Model bench"""

import fcntl
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from simulation import ROOT, Corner, fail, figures, say, timed  # noqa: E402

MODEL = ROOT / "build" / "model" / "zamfly_model"
FIGURES = ("band", "pump_code", "preset_code", "lock_vctrl", "kvco_mhz_per_v", "icp_ua",
           "bandwidth_mhz", "peaking_db", "lock_charge_fc", "lock_i50_ua", "ripple_uv", "reference_spur_dbc",
           "sampled_check_pct")


def build():
    """Build the model, one make at a time, since other benches build into the same folder."""
    folder = ROOT / "build" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    say("building the model")
    with open(folder / ".make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        run = subprocess.run(["make", "-C", str(ROOT / "model"), "model"], capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout[-3000:] + run.stderr[-3000:], flush=True)
        fail("the model did not build")
    if not MODEL.exists():
        fail(f"the build left no {MODEL}")


def run_model(*arguments):
    say("zamfly_model " + " ".join(str(argument) for argument in arguments))
    run = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        fail(f"zamfly_model {arguments[0]} failed: {run.stderr.strip()}")
    return figures(run.stdout)


def main():
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd:g} V")
    build()
    # Give the tuning curves a worker of their own, since they set the time of the block runs
    path = blocks.measure(corner, jobs=3)
    found = run_model("loop", path)
    for name in FIGURES:
        if name not in found:
            fail(f"zamfly_model loop printed no {name}")
        print(f"{name} = {found[name]:.6g}")

    # Time the logic's cold start, from reset to locked, for the datasheet
    start = run_model("cold-start", path)
    if start.get("locked") != 1 or "lock_time_us" not in start:
        fail("the model's cold start did not lock or printed no lock_time_us")
    print(f"lock_time_us = {start['lock_time_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(timed(main))
