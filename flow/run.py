#!/usr/bin/env python3
"""Logic flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = "flow/config.mk"
STAGES = ["synth", "floorplan", "place", "cts", "route"]
RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
# Slow Liberty with maximum parasitics, fast Liberty with minimum
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
FIGURE = re.compile(r"^(timing|routed)_figure (\w+) (\S+)$")


def say(text):
    print(f"flow: {text}", flush=True)


def fail(text):
    raise SystemExit(f"flow: {text}")


def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        fail(f"{' and '.join(missing)} not set")
    return os.environ | {"TMPDIR": "/tmp", "WORK_HOME": str(WORK)}


def make(env, *targets, log):
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", *targets]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"make {' '.join(targets)} failed with exit code {done.returncode}; see {log.relative_to(ROOT)}")


def setting(env, name):
    """A variable of the flow's configuration, as make sees it."""
    done = subprocess.run(["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                           f"print-{name}"], cwd=ROOT, env=env, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", done.stdout, re.M)
    if done.returncode != 0 or not match or not match.group(1).split():
        fail(f"the flow's configuration gives no {name}")
    return match.group(1).split()


def openroad(env, script, log, **variables):
    """Run an OpenROAD script and return the figures it printed."""
    command = ["openroad", "-no_init", "-no_splash", "-threads", env.get("NUM_CORES", "2"), "-exit", script]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=env | variables, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"{script} failed with exit code {done.returncode}; see {log.relative_to(ROOT)}")
    figures = {}
    for line in log.read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match.group(2)] = float(match.group(3))
            except ValueError:
                fail(f"{script} printed no number for {match.group(2)} ('{match.group(3)}'); see {log.relative_to(ROOT)}")
    return figures


def main():
    started = time.monotonic()
    env = environment()
    env.setdefault("NUM_CORES", "2")
    results = WORK / "results/sky130hd/zamfly_logic/base"
    reports = WORK / "reports/sky130hd/zamfly_logic/base"

    # Start from an empty folder, because make would keep stale stages
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "timing").mkdir(parents=True)

    # Run the stock flow to the routed design
    for stage in STAGES:
        say(f"{stage} ...")
        begun = time.monotonic()
        make(env, stage, log=WORK / f"{stage}.log")
        say(f"{stage} done in {time.monotonic() - begun:.0f} s")
    routed = results / "5_route.odb"
    drc_report = reports / "5_route_drc.rpt"
    for path in (routed, drc_report):
        if not path.is_file():
            fail(f"the flow wrote no {path.relative_to(ROOT)}")

    # Count route violations
    drc = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type:"))
    if not drc and drc_report.read_text().strip():
        fail(f"{drc_report.relative_to(ROOT)} lists no violation in a form that can be read")
    counts = openroad(env, "flow/routed.tcl", WORK / "timing" / "routed.log",
                      ROUTED_ODB=str(routed), ROUTED_ANTENNA_REPORT=str(WORK / "timing" / "antenna.rpt"))
    for name in ("unrouted", "antenna_nets", "cells", "cell_area", "core_area"):
        if name not in counts:
            fail(f"the routed check gave no {name}; see build/flow/timing/routed.log")
    say(f"{counts['cells']:.0f} cells of {counts['cell_area']:.0f} um2 in a core of {counts['core_area']:.0f} um2 "
        f"({100 * counts['cell_area'] / counts['core_area']:.1f}%), fill and taps apart")
    say(f"{drc} DRC violations after detailed routing, {counts['antenna_nets']:.0f} antenna nets, "
        f"{counts['unrouted']:.0f} unrouted nets")

    # Time the routed design at each corner, one Liberty loaded at a time
    slacks = {}
    for corner, (libraries, rules) in CORNERS.items():
        library = setting(env, libraries)
        if len(library) != 1:
            fail(f"{libraries} should name one Liberty, not {len(library)}")
        say(f"timing at the {corner} corner ({Path(library[0]).name}, {rules} parasitics) ...")
        timing = openroad(env, "flow/timing.tcl", WORK / "timing" / f"{corner}.log",
                          TIMING_LIB=library[0], TIMING_ODB=str(routed), TIMING_SDC=str(ROOT / "flow/constraint.sdc"),
                          TIMING_RCX=str(Path(env["PDK_ROOT"]) / RCX.format(rules)),
                          TIMING_SPEF=str(WORK / "timing" / f"{corner}.spef"))
        for name in ("setup", "hold", "endpoints", "setup_problems"):
            if name not in timing:
                fail(f"the {corner} timing gave no {name}; see build/flow/timing/{corner}.log")
        if not timing["endpoints"] or not all(math.isfinite(timing[name]) for name in ("setup", "hold")):
            fail(f"the {corner} timing found no constrained path; see build/flow/timing/{corner}.log")
        if timing["setup_problems"]:
            fail(f"check_setup found {timing['setup_problems']:.0f} problems at the {corner} corner; "
                 f"see build/flow/timing/{corner}.log")
        say(f"{corner}: setup slack {timing['setup']:.3f} ns, hold slack {timing['hold']:.3f} ns "
            f"over {timing['endpoints']:.0f} endpoints")
        slacks[corner] = timing

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"took {(time.monotonic() - started) / 60:.1f} min of wall time and "
        f"{(used.ru_utime + used.ru_stime) / 60:.1f} min of CPU")
    print(f"setup_slack_ns = {min(timing['setup'] for timing in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(timing['hold'] for timing in slacks.values()):.4f}")
    print(f"route_violations = {drc + int(counts['antenna_nets']) + int(counts['unrouted'])}")


if __name__ == "__main__":
    sys.exit(main())
