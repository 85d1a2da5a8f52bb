#!/usr/bin/env python3
"""Droop bench"""

import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Ring and output timing in ns
STEP = 0.3125
RING_PERIOD = 8 * STEP
FIRST_PHASE = 0.5
NODE_DELAY = 0.05
RELEASE = FIRST_PHASE + 4 * STEP + RING_PERIOD
DEPTH = 2
LOAD_WIDTH = 3.0

# Comparator cores and the ring phase that clocks each
CORES = {"c": 0, "a": 2, "d": 4, "b": 6}
THRESHOLD_CODE = 8
TRIM_CODE = 16
THRESHOLD_MV = 50.0
SLOPE_MV_NS = 10.0
DIP_MV = 100.0
AVERAGE_NS = 1000.0

# Comparator runs: each dip steps 20 mV down in 1 ns, then falls at the dip slope
KNEE_MV = 20.0
KNEE_NS = 1.0
OPENING_RELEASE = 3.0
DIPS = 8
DRIVE_TEST = 3.0

# Selector runs: stretch offsets in phase steps on the comparator's sample grid
RESOLUTION_TESTS = ([4, 5, 6, 7, 8, 9], [10, 11, 2, 3])
TEST_GAP = 0.3
# Credit a slipped edge to a request that rose up to 0.5 ns after it. At 1 ns, an edge that took
# the previous request late was credited to the next one once tests sat closer together.
EARLIEST_TAKE = 0.5

# Two simulations at once, since a dip run of the comparator and selector holds about 3.1 GB
WORKERS = 2
RUN_GIGABYTES = 3.2


def say(text):
    print(f"droop: {text}", flush=True)


class BenchError(Exception):
    pass


def fail(text):
    raise BenchError(text)


class Corner:
    """What signoff tells the command about its run."""

    def __init__(self, environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            word = environ["SIGNOFF_WORD"]
        except KeyError as missing:
            fail(f"{missing} is not set; run this bench through signoff")
        except ValueError as error:
            fail(f"SIGNOFF_VDD is not a number: {error}")
        self.word = parse_word(word)


def parse_word(text):
    """The bench word, a whole even number of steps so that every edge keeps its parity."""
    try:
        word = float(text)
    except ValueError:
        fail(f"SIGNOFF_WORD is not a number: {text!r}")
    if word not in (4.0, 6.0):
        fail(f"SIGNOFF_WORD must be 4 or 6, not {text!r}")
    return word


# Ring timing

def node_time(phase, period):
    """Mid-swing time of a ring node's rising edge, phase 0 to 7, in ns."""
    return FIRST_PHASE + NODE_DELAY + phase * STEP + period * RING_PERIOD


def phase_index(time):
    """Whole phase steps of a node time after phase 0 of the first ring period."""
    return int(round((time - node_time(0, 0)) / STEP))


def phase_time(index):
    """Node time a whole number of phase steps after phase 0 of the first ring period."""
    return node_time(0, 0) + index * STEP


def sample_before(core, time):
    """Node time of the last clock edge of a core at or before a time."""
    phase = CORES[core]
    period = math.floor((time - node_time(phase, 0)) / RING_PERIOD + 1e-9)
    return node_time(phase, period)


# Comparator delays

def comparator_delays(dips):
    """Decision delay and aperture from dips, each {crossing, stretch, trips: {core: time}}.

    A sample at node time s sees a crossing at t when t + aperture <= s. The sample that saw a
    dip and the one two steps before it, which did not, bracket the aperture.
    """
    if len(dips) < 2:
        fail(f"only {len(dips)} comparator dips")
    decisions, lower, upper = [], [], []
    for dip in dips:
        if not dip["trips"]:
            fail(f"no core tripped on the dip crossing at {dip['crossing']:.3f} ns")
        core = min(dip["trips"], key=dip["trips"].get)
        sample = sample_before(core, dip["trips"][core])
        if sample < dip["crossing"] - 2 * STEP:
            fail(f"core {core} tripped on a sample at {sample:.3f} ns, before the dip crossed at {dip['crossing']:.3f} ns")
        if dip["stretch"] <= sample:
            fail(f"the stretch at {dip['stretch']:.3f} ns came before its sample at {sample:.3f} ns")
        decisions.append(dip["stretch"] - sample)
        upper.append(sample - dip["crossing"])
        lower.append(sample - 2 * STEP - dip["crossing"])
    return {"decision": max(decisions), "decision_spread": max(decisions) - min(decisions),
            "aperture_low": max(lower), "aperture_high": min(upper)}


# Output edges and selector delays

def edge_nodes(edges):
    """Node times of the output edges; the first is fired by phase 0 and each later one sits a
    whole number of phase steps after the one before."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        fail(f"only {edges.size} output edges")
    period = math.floor((edges[0] - NODE_DELAY - node_time(0, 0)) / RING_PERIOD)
    first = node_time(0, period)
    steps = np.rint(np.diff(edges) / STEP).astype(int)
    if np.any(steps < 3):
        fail(f"an output half-period of {np.min(np.diff(edges)):.3f} ns is under three phase steps")
    return first + STEP * np.concatenate([[0], np.cumsum(steps)])


def clock_to_pulse(edges, nodes, rising):
    """Median delay from node to output edge, for rising and for falling output edges."""
    delays = np.asarray(edges, dtype=float) - np.asarray(nodes, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    result = []
    for name, part in (("rising", delays[rising]), ("falling", delays[~rising])):
        if part.size < 2:
            fail(f"too few plain {name} output edges")
        if np.ptp(part) > STEP / 4:
            fail(f"the {name} clock-to-pulse delay spreads over {np.ptp(part) * 1e3:.0f} ps")
        result.append(float(np.median(part)))
    return tuple(result)


def slipped_edges(nodes, word, depth):
    """Indices of the edges that start a half-period stretched by the depth."""
    steps = np.rint(np.diff(np.asarray(nodes, dtype=float)) / STEP).astype(int)
    plain = int(round(word))
    other = (steps != plain) & (steps != plain + depth)
    if np.any(other):
        fail(f"half-periods of {sorted(set(steps[other].tolist()))} steps at W = {word:g}, depth {depth}")
    return np.flatnonzero(steps == plain + depth)


def resolution_bounds(nodes, word, rises, depth):
    """Bounds of the resolution time on each parity from stretch tests.

    An edge whose node time is t takes a stretch that rose at least the resolution time before t.
    The first edge after a test's rise that started a slipped half-period took that test's stretch
    and the edge before it did not, so the test gives an upper bound on one parity and a lower
    bound on the other's. A stretch request that falls inside the copy's setup and hold window at
    both ends can be taken by no edge; such a test gives no bound.
    """
    nodes = np.asarray(nodes, dtype=float)
    rises = np.asarray(rises, dtype=float)
    taken = slipped_edges(nodes, word, depth)
    if taken.size and nodes[taken[0]] < rises[0] - EARLIEST_TAKE:
        fail(f"the edge at {nodes[taken[0]]:.3f} ns slipped before any stretch request")
    bounds = {0: [-math.inf, math.inf], 1: [-math.inf, math.inf]}
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < rises.size else math.inf
        mine = taken[(nodes[taken] >= rise - EARLIEST_TAKE) & (nodes[taken] < following - EARLIEST_TAKE)]
        if mine.size == 0:
            say(f"no edge took the stretch request at {rise:.3f} ns")
            continue
        edge = mine[0]
        if edge == 0:
            fail(f"the stretch that rose at {rise:.3f} ns was taken by the first edge")
        parity = phase_index(nodes[edge]) % 2
        bounds[parity][1] = min(bounds[parity][1], nodes[edge] - rise)
        parity = phase_index(nodes[edge - 1]) % 2
        bounds[parity][0] = max(bounds[parity][0], nodes[edge - 1] - rise)
    for parity, (low, high) in bounds.items():
        name = "odd" if parity else "even"
        if not math.isfinite(high):
            fail(f"no stretch was taken by an edge on {name} phases")
        if not math.isfinite(low):
            fail(f"no edge on {name} phases let a stretch pass")
    return bounds


def resolution_value(low, high):
    """One resolution time within its bounds, or the later bound when the tests disagree."""
    if low < high:
        return 0.5 * (low + high)
    return low


# Dips

def average_sag(points, time):
    """Sag of the RC average by a time, in mV, under a tile supply drop given as PWL points in mV."""
    grid = np.linspace(0, time, 2001)
    drop = np.interp(grid, [p[0] for p in points], [p[1] for p in points], left=0, right=points[-1][1])
    sag = 0.0
    for k in range(1, grid.size):
        sag += (drop[k] - sag) * (grid[k] - grid[k - 1]) / AVERAGE_NS
    return sag


def main_dip(crossing):
    """Drop points of a dip to 100 mV below the average at the dip slope and back at twice the
    slope, whose threshold crossing is at a time, and a release time after its trips have cleared."""
    start = crossing - THRESHOLD_MV / SLOPE_MV_NS
    bottom = start + DIP_MV / SLOPE_MV_NS
    back = bottom + DIP_MV / (2 * SLOPE_MV_NS)
    recross = bottom + (DIP_MV - THRESHOLD_MV) / (2 * SLOPE_MV_NS)
    return [(start, 0.0), (bottom, DIP_MV), (back, 0.0)], recross + RING_PERIOD + 1.0


def knee_dip(crossing, peak_mv=60.0):
    """Drop points of a short dip, stepped to the knee, falling at the dip slope through the
    threshold and quickly back, and a release time after its trips have cleared."""
    knee = crossing - (THRESHOLD_MV - KNEE_MV) / SLOPE_MV_NS
    start = knee - KNEE_NS
    peak = crossing + (peak_mv - THRESHOLD_MV) / SLOPE_MV_NS
    end = peak + peak_mv / (2 * SLOPE_MV_NS)
    recross = peak + (peak_mv - THRESHOLD_MV) / (2 * SLOPE_MV_NS)
    return [(start, 0.0), (knee, KNEE_MV), (peak, peak_mv), (end, 0.0)], recross + RING_PERIOD + 1.0


def corrected(points, crossing, earlier=()):
    """Shift a dip earlier by the average's sag, so that it crosses the threshold on time."""
    sag = average_sag(sorted(list(earlier) + list(points)), crossing)
    shift = sag / SLOPE_MV_NS
    return [(time - shift, drop) for time, drop in points]


def tile_source(drops, vdd):
    """Tile supply PWL from drop points in mV."""
    points = [(0.0, 0.0)]
    for time, drop in sorted(drops):
        if time <= points[-1][0]:
            time = points[-1][0] + 1e-3
        points.append((time, drop))
    return "pwl(" + " ".join(f"{t:.5f}n {vdd - d / 1000:.6f}" for t, d in points) + ")"


def pulses(edges, vdd, width, rise=0.1, first_width=None):
    """PWL of logic pulses rising at the given times in ns."""
    points = [(0.0, 0.0)]
    for count, time in enumerate(sorted(edges)):
        length = first_width if count == 0 and first_width is not None else width
        points += [(time, 0.0), (time + rise, vdd), (time + length, vdd), (time + length + rise, 0.0)]
    return "pwl(" + " ".join(f"{t:.5f}n {v:g}" for t, v in points) + ")"


# Decks

def level_source(name, node, value):
    return [f"V{name} {node}_src 0 {value}", f"R{name} {node}_src {node} 1k"]


def phase_lines():
    lines = ["* Ring nodes through the phase buffers, with a second buffer on every node as in the loop"]
    second = {phase: f"clk_{core}" for core, phase in CORES.items()}
    for phase in range(8):
        lines += [f"Vring{phase} ring{phase} 0 pulse(0 {{vdd}} {FIRST_PHASE + phase * STEP:.4f}n 100p 100p 1.15n 2.5n)",
                  f"Rring{phase} ring{phase} node{phase} 300",
                  f"Xphasebuf{phase} node{phase} ph{phase} vdda vss phasebuf",
                  f"Cw_ph{phase} ph{phase} vss 25f"]
        if phase in second:
            lines += [f"Xclock{phase} node{phase} {second[phase]} vdda vss phasebuf",
                      f"Cw_clk{phase} {second[phase]} vss 15f"]
        else:
            lines += [f"Xspare{phase} node{phase} spare{phase} vdda vss phasebuf"]
    return lines


def comparator_lines(tile, clear, release):
    lines = ["* Tile supply through its route", f"Vtile tile_src 0 {tile}", "Rtile tile_src vtile 50",
             "* Threshold code 8 (50 mV), trim codes at mid scale"]
    for bit in range(3, -1, -1):
        lines += level_source(f"threshold{bit}", f"threshold{bit}", "{vdd}" if THRESHOLD_CODE >> bit & 1 else 0)
    for core in "abcd":
        for bit in range(4, -1, -1):
            lines += level_source(f"trim_{core}{bit}", f"trim_{core}{bit}", "{vdd}" if TRIM_CODE >> bit & 1 else 0)
    lines += level_source("trim_mode", "trim_mode", 0)
    lines += level_source("hold_stretch", "hold_stretch", 0)
    lines += ["* Logic pulses", f"Vclear clear_src 0 {clear}", "Rclear clear_src clear 1k",
              f"Vrelease release_src 0 {release}", "Rrelease release_src release 1k",
              "* Average and comparator",
              "Xaverage vtile vavg vss droop_average",
              "Xcomparator vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0",
              "+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0",
              "+ trim_c4 trim_c3 trim_c2 trim_c1 trim_c0 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0",
              "+ trim_mode clear release hold_stretch trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vss comparator",
              "* Logic inputs",
              "Ctrip trip 0 5f", "Ctrip_a trip_a 0 5f", "Ctrip_b trip_b 0 5f", "Ctrip_c trip_c 0 5f",
              "Ctrip_d trip_d 0 5f", "Cseen trip_seen 0 5f"]
    return lines


def selector_lines(word, depth_points, load_points, vdd):
    quarters = int(round(word * 4))
    lines = ["* Word in quarter steps, taken in during reset"]
    for bit in range(4, -1, -1):
        lines += level_source(f"word{bit}", f"word{bit}", "{vdd}" if quarters >> bit & 1 else 0)
    lines += ["* Stretch depth, taken in during reset and at a word load"]
    for bit in (1, 0):
        points = [(0.0, vdd * (depth_points[0][1] >> bit & 1))]
        for time, depth in depth_points[1:]:
            points += [(time, points[-1][1]), (time + 0.1, vdd * (depth >> bit & 1))]
        lines += [f"Vdepth{bit} depth{bit}_src 0 pwl(" + " ".join(f"{t:.5f}n {v:g}" for t, v in points) + ")",
                  f"Rdepth{bit} depth{bit}_src depth{bit} 1k"]
    lines += [f"Vload word_load_src 0 {pulses(load_points, vdd, LOAD_WIDTH)}", "Rload word_load_src word_load 1k",
              "* Reset released on a rising edge of phase 4",
              f"Vrstb rstb_src 0 pwl(0 0 {RELEASE - 0.05:.4f}n 0 {RELEASE + 0.05:.4f}n {{vdd}})",
              "Rrstb rstb_src rstb 1k",
              "* Selector and the tile clock root",
              "Xselector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_c clk_d word4 word3 word2 word1 word0 depth1 depth0",
              "+ word_load rstb stretching clk_out vddd vss selector",
              "Cload clk_out 0 1p"]
    return lines


def deck(corner, title, body, stop, vectors):
    return "\n".join([
        title,
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "spice" / "selector.spice"}"',
        # Solve with KLU, since the default solver spends most of a selector time step walking its lists
        ".options method=trap klu",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Vss vss 0 0",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"tran 10p {stop:.3f}n 0 50p",
        f"wrdata {title.split()[0]}.txt " + " ".join(vectors),
        ".endc",
        # Load the header last, so that its vdd overrides any default above
        f'.include "{corner.header}"',
        ".end",
        "",
    ])


# Simulation

def simulate(corner, decks):
    """Run decks, at most two at once and one thread each, each reserving the memory of a selector run."""
    started = monotonic()
    simulation.simulate_all(corner, decks, jobs=WORKERS, gigabytes={name: RUN_GIGABYTES for name in decks})
    say(f"{' and '.join(decks)} took {(monotonic() - started) / 60:.1f} min")


def read(corner, name, vectors):
    """Waveforms of a run, with time in ns."""
    try:
        data = waveform.read_wrdata(corner.folder / f"{name}.txt", vectors)
    except ValueError as error:
        fail(str(error))
    time_points = data[vectors[0]][0]
    say(f"{name}: {time_points.size} time points to {time_points[-1] * 1e9:.1f} ns")
    return {vector: (t * 1e9, v) for vector, (t, v) in data.items()}


def threshold_crossings(data):
    """Times in ns where the tile supply falls 50 mV below its average, scaled to the supply."""
    t, vtile = data["vtile"]
    ta, vavg = data["vavg"]
    average = np.interp(t, ta, vavg) * vtile[0] / vavg[0]
    return waveform.crossings(t, average - vtile, THRESHOLD_MV / 1000, "rise")


# Comparator run

def comparator_run(corner):
    """Dips crossing at eight offsets across two phase steps, each released before the next."""
    crossings, drops, releases = [], [], []
    crossing = node_time(0, 2) + STEP / DIPS
    for k in range(DIPS):
        points, release = knee_dip(crossing)
        crossings.append(crossing)
        drops += points
        releases.append(release)
        following = release + 1.5 + KNEE_NS + (THRESHOLD_MV - KNEE_MV) / SLOPE_MV_NS
        periods = math.ceil((following - crossing) / RING_PERIOD)
        crossing += periods * RING_PERIOD + 2 * STEP / DIPS
    stop = releases[-1] + 1.5
    # Release after the clear has ended, since at ff two cores still trip from their operating point until 2.7 ns
    body = phase_lines() + comparator_lines(tile_source(drops, corner.vdd), pulses([1.0], corner.vdd, 2.0),
                                            pulses([OPENING_RELEASE] + releases, corner.vdd, 1.0))
    body += ["* Selector input", "Cstretch stretching 0 10f"]
    body += ["* Stretch request drive of the selector runs, timed here",
             f"Vrequest request_src 0 pwl(0 0 {DRIVE_TEST - 0.05:.3f}n 0 {DRIVE_TEST + 0.05:.3f}n {corner.vdd:g})",
             *drive_lines("request_src", "request")]
    vectors = ["vtile", "vavg", "stretching", "trip_a", "trip_b", "trip_c", "trip_d", "request"]
    return deck(corner, "comparator_delays comparator under short dips", body, stop, vectors), vectors, releases


def comparator_result(corner, vectors, releases):
    data = read(corner, "comparator_delays", vectors)
    half = corner.vdd / 2
    crossed = threshold_crossings(data)
    stretches = waveform.crossings(*data["stretching"], half, "rise")
    trips = {core: waveform.crossings(*data[f"trip_{core}"], half, "rise") for core in CORES}
    dips, start = [], 0.0
    for release in releases:
        inside = crossed[(crossed > start) & (crossed < release)]
        if inside.size == 0:
            fail(f"no dip crossed the threshold before the release at {release:.2f} ns")
        crossing = inside[0]
        stretch = stretches[(stretches > start) & (stretches < release)]
        if stretch.size == 0:
            fail(f"the dip crossing at {crossing:.3f} ns set no stretch")
        found = {core: times[(times > start) & (times < release)] for core, times in trips.items()}
        dips.append({"crossing": crossing, "stretch": stretch[0],
                     "trips": {core: times[0] for core, times in found.items() if times.size}})
        start = release
    found = comparator_delays(dips)
    drive = waveform.crossings(*data["request"], half, "rise")
    if drive.size != 1:
        fail(f"the stretch request drive switched {drive.size} times")
    found["drive"] = float(drive[0]) - DRIVE_TEST
    return found


# Selector runs

def stretch_tests(first_node, word, offsets, decision):
    """Rise and fall times of depth-1 stretch tests, each rising where a comparator sample a whole
    number of steps before an edge would start a stretch.

    A stretch held for W + 1 steps is taken by at most one edge, since the slip moves the next
    edge's deadline past its fall, so a test slips once and moves the edges to the other parity.
    Whether it slips or not, the next test still rises on the sample grid.
    """
    hold = (word + 1) * STEP
    tests, target, shift, last_fall = [], 5, 0.0, first_node
    for steps in offsets:
        offset = steps * STEP - decision
        while first_node + target * word * STEP + shift - offset < last_fall + TEST_GAP:
            target += 1
        rise = first_node + target * word * STEP + shift - offset
        tests.append((rise, rise + hold))
        last_fall = rise + hold
        target += 2
        shift += STEP
    return tests


def drive_lines(source, output):
    """A request from a source through the stretch latch's own output stage."""
    return [f"Rdrive_{output} {source} {output}_in 1k",
            f"Xdrive1_{output} {output}_in {output}_n vdda vss comparator_inv",
            f"Xdrive2_{output} {output}_n {output} vdda vss comparator_inv",
            f"Cw_{output} {output} vss 10f"]


def selector_run(corner, name, first_node, offsets, decision, drive):
    tests = [(rise - drive, fall - drive) for rise, fall in stretch_tests(first_node, corner.word, offsets, decision)]
    stop = tests[-1][1] + 5 * (corner.word + 1) * STEP
    source = ["0 0"]
    for rise, fall in tests:
        source += [f"{rise - 0.05:.5f}n 0", f"{rise + 0.05:.5f}n {corner.vdd:g}",
                   f"{fall - 0.05:.5f}n {corner.vdd:g}", f"{fall + 0.05:.5f}n 0"]
    body = phase_lines() + selector_lines(corner.word, [(0.0, 1)], [], corner.vdd)
    body += ["* Stretch requests through the stretch latch's own output stage",
             f"Vstretch stretch_src 0 pwl({' '.join(source)})", *drive_lines("stretch_src", "stretching")]
    vectors = ["clk_out", "stretching"]
    return deck(corner, f"{name} selector under stretch requests", body, stop, vectors), vectors, tests


def output_edges(data, vdd):
    """Output edges after the reset release, and which of them rise."""
    half = vdd / 2
    rises = waveform.crossings(*data["clk_out"], half, "rise")
    edges = waveform.crossings(*data["clk_out"], half, "both")
    keep = edges > RELEASE
    return edges[keep], np.isin(edges, rises)[keep]


def selector_result(corner, name, vectors, tests):
    """Node times of the edges, resolution bounds and the plain edges away from every test."""
    data = read(corner, name, vectors)
    edges, rising = output_edges(data, corner.vdd)
    nodes = edge_nodes(edges)
    rises = waveform.crossings(*data["stretching"], corner.vdd / 2, "rise")
    if rises.size != len(tests):
        fail(f"{name}: {rises.size} stretch rises for {len(tests)} tests")
    bounds = resolution_bounds(nodes, corner.word, rises, 1)
    plain = np.ones(edges.size, dtype=bool)
    for rise, fall in tests:
        plain &= (nodes < rise - 2.0) | (nodes > fall + 2 * (corner.word + 1) * STEP)
    return nodes, bounds, edges[plain], nodes[plain], rising[plain]


# Model

def latency_program(corner):
    """Build the sweep with the model's Makefile, or by itself when there is none."""
    makefile = ROOT / "model" / "Makefile"
    binary = ROOT / "build" / "model" / "latency"
    if makefile.exists() and "latency" in makefile.read_text():
        binary.parent.mkdir(parents=True, exist_ok=True)
        with open(binary.parent / ".latency.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            result = subprocess.run(["make", "-C", str(ROOT / "model"), "../build/model/latency"],
                                    capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"make of the latency sweep failed: {result.stderr.strip()[-300:]}")
        return binary
    compiler = shutil.which("g++")
    if compiler is None:
        fail("g++ is not on PATH")
    binary = corner.folder / "latency"
    result = subprocess.run([compiler, "-std=c++17", "-O2", "-o", str(binary), str(ROOT / "model" / "latency.cpp")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"the latency sweep did not compile: {result.stderr.strip()[-300:]}")
    return binary


def run_model(corner, program, name, delays):
    path = corner.folder / f"{name}.txt"
    path.write_text("".join(f"{key} = {value:.6f}\n" if isinstance(value, float) else f"{key} = {value}\n"
                            for key, value in delays.items()))
    result = subprocess.run([str(program), str(path)], capture_output=True, text=True)
    (corner.folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"the latency sweep failed: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if not match:
            fail(f"the latency sweep printed an unreadable line: {line!r}")
        found[match.group(1)] = float(match.group(2))
    return found


def word_tag(word):
    quarters = int(round(word * 4))
    tag = f"w{quarters // 4}"
    return tag + {0: "", 1: "p25", 2: "p5", 3: "p75"}[quarters % 4]


# Transistor runs at the worst crossing times

class Plan:
    """Stimulus of one dip run at a crossing time from the sweep, and what it should show.

    Edges from reset sit on even phases. For odd phases the run starts at depth 1, and a short
    first dip stretches the clock over an odd number of edges before a word load sets depth 2.
    """

    def __init__(self, parity, after_edge, first_node, word, delays):
        self.parity, self.after_edge, self.word = parity, after_edge, word
        self.drops, self.releases, self.loads = [], [], []
        self.depth = [(0.0, DEPTH)]
        first = phase_index(first_node)
        positions = [first + k * int(round(word)) for k in range(200)]
        reference = 4
        if parity:
            positions, reference = self.lead_in(positions, delays)

        self.crossing = phase_time(positions[reference]) + after_edge
        points, release = main_dip(self.crossing)
        self.drops += corrected(points, self.crossing, self.drops)
        self.releases.append(release)
        self.stop = release + 4 * word * STEP + 1.0

    def lead_in(self, positions, delays):
        self.depth = [(0.0, 1)]
        resolution, decision = delays["resolution"], delays["decision"]

        def deadline(position):
            return phase_time(position) - resolution[position % 2]

        # Stretch midway between the deadlines of the third and fourth edges
        wanted = 0.5 * (deadline(positions[2]) + deadline(positions[3]))
        sample = phase_time(2 * round(phase_index(wanted - decision) / 2))
        crossing = sample - STEP - delays["aperture"]
        stretch = sample + decision
        points, cleared = knee_dip(crossing)
        self.drops += corrected(points, crossing)

        # End the stretch midway between two deadlines, after an odd number of slips
        slips, index = 0, 0
        while True:
            line = deadline(positions[index] + slips)
            if line >= stretch:
                slips += 1
                end = 0.5 * (line + deadline(positions[index + 1] + slips))
                if slips % 2 and end > cleared + 0.3:
                    break
            index += 1
            if index > 60:
                fail("no release gives an odd number of slips")
        shifted = [position + (slips if k > index else 0) for k, position in enumerate(positions)]

        # Release, then load depth 2 and leave the synchroniser a few edges
        self.releases.append(end - 0.3)
        self.depth.append((end + 0.2, DEPTH))
        self.loads.append(end + 0.5)
        loaded = end + 0.5 + LOAD_WIDTH + 4 * self.word * STEP
        reference = next(k for k, position in enumerate(shifted) if k > index + 3 and phase_time(position) > loaded)
        self.lead_slips = slips
        return shifted, reference


def dip_run(corner, name, plan):
    tile = tile_source(plan.drops, corner.vdd)
    # Open with a release after the clear, as in the delay runs, since at ss cores b and d hold a trip
    # from their operating point until 3.0 ns and the stretch would stay set through the lead-in
    body = phase_lines() + comparator_lines(tile, pulses([1.0], corner.vdd, 2.0),
                                            pulses([OPENING_RELEASE] + plan.releases, corner.vdd, 2.0, first_width=1.0))
    body += selector_lines(plan.word, plan.depth, plan.loads, corner.vdd)
    body += ["* Wire estimate", "Cw_stretching stretching vss 10f"]
    vectors = ["clk_out", "vtile", "vavg", "stretching"]
    return deck(corner, f"{name} comparator and selector under a supply dip", body, plan.stop, vectors), vectors


def dip_result(corner, name, vectors, plan):
    """Latency and narrowest pulse of one dip run, and where its crossing really fell."""
    data = read(corner, name, vectors)
    edges, _ = output_edges(data, corner.vdd)
    nodes = edge_nodes(edges)
    crossed = threshold_crossings(data)
    crossed = crossed[crossed > plan.crossing - 2.0]
    if crossed.size == 0:
        fail(f"{name}: the tile supply never crossed the threshold")
    crossing = crossed[0]

    # Unstretched sequence before the crossing, on the planned parity
    before = np.flatnonzero(nodes < crossing)
    if before.size < 4:
        fail(f"{name}: too few output edges before the crossing")
    last = before[-1]
    steady = np.rint(np.diff(nodes[last - 3:last + 1]) / STEP).astype(int)
    if np.any(steady != int(round(plan.word))):
        fail(f"{name}: the output was not at W = {plan.word:g} before the crossing ({steady.tolist()} steps)")
    parity = phase_index(nodes[last]) % 2
    if parity != plan.parity:
        fail(f"{name}: the edges before the crossing sit on {'odd' if parity else 'even'} phases, not as planned")

    # First late edge, late by the depth
    expected = edges[last] + plan.word * STEP * np.arange(1, edges.size - last)
    lateness = edges[last + 1:] - expected
    late = np.flatnonzero(lateness > STEP / 2)
    if late.size == 0:
        fail(f"{name}: no stretched edge")
    if abs(lateness[late[0]] - DEPTH * STEP) > STEP / 2:
        fail(f"{name}: the first late edge is {lateness[late[0]] / STEP:.2f} steps late, not {DEPTH}")
    latency = edges[last + 1 + late[0]] - crossing

    # Stretch release and narrowest half-period
    falls = waveform.crossings(*data["stretching"], corner.vdd / 2, "fall")
    if not np.any(falls > crossing):
        fail(f"{name}: the stretch was never released")
    widths = np.diff(edges)
    after_edge = crossing - nodes[last]
    say(f"{name}: crossing {after_edge:.3f} ns after an edge on {'odd' if parity else 'even'} phases "
        f"(planned {plan.after_edge:.3f} ns), late edge {latency:.3f} ns after it, "
        f"narrowest half-period {np.min(widths):.3f} ns")
    return {"latency": latency, "min_pulse": float(np.min(widths)), "after_edge": after_edge}


# Bench

def run(corner):
    say(f"W = {corner.word:g}, depth {DEPTH}, supply {corner.vdd:g} V")
    program = latency_program(corner)

    # Comparator decision and aperture
    text, vectors, releases = comparator_run(corner)
    simulate(corner, {"comparator_delays": text})
    comparator = comparator_result(corner, vectors, releases)
    say(f"decision {comparator['decision']:.3f} ns (spread {comparator['decision_spread'] * 1e3:.0f} ps), "
        f"aperture {comparator['aperture_low']:.3f} to {comparator['aperture_high']:.3f} ns")

    # Selector clock-to-pulse and resolution on the comparator's sample grid
    # The run synchroniser lets the first edge through about two ring periods after the release.
    first_node = node_time(0, math.ceil((RELEASE - node_time(0, 0)) / RING_PERIOD) + 2)
    decks, runs = {}, {}
    for index, offsets in enumerate(RESOLUTION_TESTS):
        name = f"selector_delays{index}"
        decks[name], vectors, tests = selector_run(corner, name, first_node, offsets, comparator["decision"],
                                                   comparator["drive"])
        runs[name] = tests
    simulate(corner, decks)
    bounds = {0: [-math.inf, math.inf], 1: [-math.inf, math.inf]}
    plain = ([], [], [])
    for name, tests in runs.items():
        nodes, part, *edges = selector_result(corner, name, vectors, tests)
        for parity in (0, 1):
            bounds[parity] = [max(bounds[parity][0], part[parity][0]), min(bounds[parity][1], part[parity][1])]
        for store, values in zip(plain, edges):
            store.extend(values)
        first_node = float(nodes[0])
    rise, fall = clock_to_pulse(*plain)
    resolution = {parity: resolution_value(*bounds[parity]) for parity in (0, 1)}
    say(f"first edge on the phase 0 edge at {first_node:.3f} ns, clock to pulse {rise:.3f} ns rising "
        f"and {fall:.3f} ns falling")
    for parity in (0, 1):
        say(f"resolution on {'odd' if parity else 'even'} phases between {bounds[parity][0]:.3f} "
            f"and {bounds[parity][1]:.3f} ns")

    # Sweep with the latest trip for the model's figure and the earliest for the crossing times
    delays = {"step_ns": STEP, "depth": DEPTH, "decision_ns": comparator["decision"],
              "aperture_ns": comparator["aperture_high"], "resolution_even_ns": resolution[0],
              "resolution_odd_ns": resolution[1], "clock_to_pulse_rise_ns": rise, "clock_to_pulse_fall_ns": fall}
    model = run_model(corner, program, "sweep", delays)
    earliest = run_model(corner, program, "sweep_earliest", delays | {"aperture_ns": comparator["aperture_low"]})
    tag = word_tag(corner.word)
    worst = []
    for rank in (1, 2):
        parity = int(earliest[f"worst{rank}_{tag}_parity"])
        after_edge = earliest[f"worst{rank}_{tag}_after_edge_ns"]
        worst.append((parity, after_edge))
        say(f"model crossing {rank}: {after_edge:.3f} ns after an edge on {'odd' if parity else 'even'} phases, "
            f"latency {earliest[f'worst{rank}_{tag}_latency_ns']:.3f} ns")
    say(f"model worst at W = {corner.word:g}: {model[f'latency_{tag}_ns']:.3f} ns")

    # One dip a transistor run at each crossing time
    known = {"decision": comparator["decision"],
             "aperture": 0.5 * (comparator["aperture_low"] + comparator["aperture_high"]),
             "resolution": resolution}
    plans, decks = {}, {}
    for rank, (parity, after_edge) in enumerate(worst, 1):
        name = f"dip{rank}"
        plans[name] = Plan(parity, after_edge, first_node, corner.word, known)
        decks[name], vectors = dip_run(corner, name, plans[name])
    simulate(corner, decks)
    results = {name: dip_result(corner, name, vectors, plan) for name, plan in plans.items()}

    figures = {
        "stretch_latency_ns": max(result["latency"] for result in results.values()),
        "stretch_latency_model_ns": model[f"latency_{tag}_ns"],
        "stretch_latency_model_every_word_ns": model["latency_worst_ns"],
        "min_pulse_ns": min(result["min_pulse"] for result in results.values()),
        "decision_ns": comparator["decision"],
        "aperture_ns": comparator["aperture_high"],
        "resolution_even_ns": resolution[0],
        "resolution_odd_ns": resolution[1],
        "clock_to_pulse_ns": max(rise, fall),
    }
    for rank, name in enumerate(plans, 1):
        figures[f"latency_run{rank}_ns"] = results[name]["latency"]
        figures[f"crossing_offset_run{rank}_ps"] = (results[name]["after_edge"] - plans[name].after_edge) * 1e3
    for key, value in model.items():
        if key.startswith("latency_w"):
            figures[f"model_{key}"] = value
    return figures


def main():
    try:
        figures = run(Corner(os.environ))
    except BenchError as error:
        print(f"droop: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(simulation.timed(main))
