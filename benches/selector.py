#!/usr/bin/env python3
"""Selector bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP = 312.5e-12
SIMULTANEOUS = 2
CASE_GIGABYTES = 2.5
MODEL = ROOT / "build" / "model" / "zamfly_model"
SPUR_WORD = 5.25
SETTLE_FAULT = 150e-12

# Case decks and their measurement windows in seconds
# Case a goes first and the rest longest first. Its operating point holds every latch at 0, which
# ngspice solves slowly, so at the fast corner it is the longest case.
CASES = ("a", "c", "b", "d", "record", "first")
WINDOWS = {
    "a": ("a", 6.5e-9, 12e-9, 1),
    "b1": ("b", 6.5e-9, 15.5e-9, 1),
    "b2": ("b", 15.5e-9, 29e-9, 1),
    "e": ("b", 29e-9, 36e-9, 1),
    "c425": ("c", 5.8e-9, 12.5e-9, 4),
    "c45": ("c", 17.5e-9, 24e-9, 2),
    "c475": ("c", 28.5e-9, 36e-9, 4),
    "d": ("d", 11.5e-9, 26e-9, 4),
    "first": ("first", 7.3e-9, 12e-9, 1),
}
DUTY = {"w4": "a", "w4p25": "c425", "w4p5": "c45", "w4p75": "c475", "w5p25": "d"}
RECORD_CHECKS = (("two", 8.05e-9, 16e-9), ("none", 16e-9, 26e-9))
STATISTICS = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Total iterations", "seconds": "Total analysis time (seconds)"}

VECTORS = (["clk_out", "xselector.pulse", "xselector.latch_en", "xselector.select", "stretching"]
           + [f"xselector.xphase_mux.d{q}" for q in range(8)]
           + [f"xselector.armedb{q}" for q in range(8)]
           + [f"xselector.xaccumulator.copy{q}" for q in range(8)]
           + [f"xselector.xaccumulator.held_{path}{q}" for path in "ab" for q in range(8)]
           + [f"xselector.xaccumulator.rot_{path}{k}" for path in "ab" for k in range(3)])


def say(text):
    print(f"selector: {text}", flush=True)


def fail(text):
    raise SystemExit(f"selector: {text}")


class Corner:
    """What signoff tells the command about the corner it runs."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            fail(f"{missing} is not set; run this bench through signoff")


# Simulation

def deck(corner, case):
    """A case deck on the corner's models and cells, with its own includes dropped."""
    lines = (ROOT / "benches" / f"selector_{case}.sp").read_text().splitlines()
    body = [line for line in lines[1:]
            if line.strip().lower() != ".end" and not line.lower().startswith(".include")]
    return "\n".join([
        lines[0],
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "spice" / "selector.spice"}"',
        simulation.flat_mux_names(corner.netlist, "\n".join(body)),
        # Load the header last, so that its vdd overrides the deck's default.
        f'.include "{corner.header}"',
        ".end",
        "",
    ])


def run_statistics(log):
    """Time points, iterations and seconds that ngspice's rusage printed for a case's run."""
    found = {}
    for key, label in STATISTICS.items():
        match = re.search(rf"(?m)^{re.escape(label)} = ([0-9.]+)\s*$", log)
        if not match:
            raise ValueError(f"the log gives no '{label}'")
        found[key] = float(match[1])
    return found


def run_cases(corner, cases):
    """Run the case decks side by side, each reserving the 2.5 GB that a selector run holds."""
    decks = {f"selector_{case}": deck(corner, case) for case in cases}
    logs = simulation.simulate_all(corner, decks, jobs=SIMULTANEOUS, gigabytes={name: CASE_GIGABYTES for name in decks})

    # Report where each case spent its time
    for case in cases:
        counts = run_statistics(logs[f"selector_{case}"])
        say(f"case {case}: {counts['accepted']:.0f} time points accepted, {counts['rejected']:.0f} rejected, "
            f"{counts['iterations']:.0f} iterations, {counts['seconds']:.0f} s of analysis")
    return {case: waveform.read_wrdata(corner.folder / f"selector_{case}.txt", VECTORS) for case in cases}


# Measurement

def level_at(series, time):
    t, v = series
    return float(np.interp(time, t, v))


def armed_cell(waves, time, level):
    """The one armed cell just before time, or None when none or several are armed."""
    armed = [q for q in range(8) if level_at(waves[f"xselector.armedb{q}"], time) < level]
    return armed[0] if len(armed) == 1 else None


def held_cell(waves, path, time, level):
    """The cell that a path's copy select holds at time, or None."""
    held = [q for q in range(8) if level_at(waves[f"xselector.xaccumulator.held_{path}{q}"], time) > level]
    return held[0] if len(held) == 1 else None


def resolution_times(waves, level):
    """Time left to a late stretch copy, for every edge whose amount came from a changed copy.

    The path incoming at an edge takes the copy of the phase two steps before the cell that its
    select holds. A copy that resolves late moves that path's rotate selects, and then its latch
    input, by as much, and the latches close on the armed vector. The time left is the close
    minus the last move of the rotate selects minus the delay from them to a latch input. Where
    the select still showed the other path when the rotate selects moved, that delay is taken
    from the edges where it was seen.
    """
    t, pulse = waves["xselector.pulse"]
    edges = waveform.crossings(t, pulse, level, "rise")
    closes = waveform.crossings(*waves["xselector.latch_en"], level, "fall")
    inputs = np.sort(np.concatenate([waveform.crossings(*waves[f"xselector.xphase_mux.d{q}"], level, "both")
                                     for q in range(8)]))
    moves, delays = [], []
    for previous, edge in zip(edges[:-1], edges[1:]):
        later = closes[closes > edge]
        if later.size == 0:
            continue
        close = later[0]

        # At W = 4 the select moves only just after the edge, so read it before the close
        settled = close - 0.15 * STEP
        path = "b" if level_at(waves["xselector.select"], settled) > level else "a"
        cell = held_cell(waves, path, settled, level)
        if cell is None:
            continue
        copy = waveform.crossings(*waves[f"xselector.xaccumulator.copy{(cell - 2) % 8}"], level, "both")
        copy = copy[(copy > previous) & (copy <= close)]
        if copy.size == 0:
            continue
        rotate = np.concatenate([waveform.crossings(*waves[f"xselector.xaccumulator.rot_{path}{k}"], level, "both")
                                 for k in range(3)])
        rotate = rotate[(rotate > copy[-1]) & (rotate <= close)]
        if rotate.size == 0:
            continue
        moved = inputs[(inputs > rotate.max()) & (inputs <= close)]
        if moved.size:
            delays.append(moved[0] - rotate.max())
        moves.append((close, rotate.max()))
    if moves and not delays:
        raise ValueError("no latch input moved after the rotate selects, so their delay is unknown")
    if not moves:
        return np.array([])
    delay = float(np.median(delays))
    return np.array([close - move - delay for close, move in moves])


def fault_seen(waves, start, stop, level, count):
    """Whether the number of armed cells was count for longer than SETTLE_FAULT inside the window."""
    t = waves["xselector.armedb0"][0]
    inside = (t >= start) & (t <= stop)
    armed = sum((waves[f"xselector.armedb{q}"][1] < level).astype(int) for q in range(8))
    run = 0.0
    for k in np.flatnonzero(inside)[1:]:
        run = run + (t[k] - t[k - 1]) if armed[k] == count and armed[k - 1] == count else 0.0
        if run > SETTLE_FAULT:
            return True
    return False


def recovered(edges, stop, step=STEP):
    """Whether the last six half-periods before stop are whole steps of W = 4 and still coming."""
    edges = edges[edges <= stop]
    if edges.size < 7 or stop - edges[-1] > 8 * step:
        return False
    steps = np.diff(edges[-7:]) / step
    return bool(np.all(np.abs(steps - 4) < 0.1))


def falling_after_start(rising, edges):
    """Falling output edges after the first rising one.

    Reset holds the tile clock low, so a falling edge before the first rising one comes from the
    deck's starting state and not from a phase cell.
    """
    if rising.size == 0:
        raise ValueError("the case has no rising output edge")
    falling = np.setdiff1d(edges, rising)
    return falling[falling > rising[0]]


def model_spur_offset(word):
    """Offset of the strongest fractional spur from the model's spur law, or None when it cannot run."""
    if not MODEL.exists():
        say(f"{MODEL} is not built, so spur_law_error_pct is not printed")
        return None
    result = subprocess.run([str(MODEL), "spur", f"{word:g}"], capture_output=True, text=True)
    found = re.search(r"(?m)^\s*spur_offset_mhz\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", result.stdout)
    if result.returncode != 0 or not found:
        say(f"the model's spur law gave no spur_offset_mhz (exit {result.returncode}), so spur_law_error_pct is not printed")
        return None
    return float(found[1]) * 1e6


def measure(corner, waves):
    level = corner.vdd / 2
    figures = {}
    edges = {case: waveform.crossings(*waves[case]["clk_out"], level, "both") for case in waves}
    rising = {case: waveform.crossings(*waves[case]["clk_out"], level, "rise") for case in waves}

    # Mean and longest half-period of each window
    for name, (case, start, stop, group) in WINDOWS.items():
        inside = edges[case][(edges[case] > start) & (edges[case] < stop)]
        if inside.size < 2:
            fail(f"window {name} of case {case} holds {inside.size} output edges")
        steps = np.diff(inside) / STEP
        figures[f"{name}_mean_steps"] = waveform.mean_step(inside, group, STEP)
        figures[f"{name}_max_steps"] = float(np.max(steps))
        figures[f"{name}_min_steps"] = float(np.min(steps))

    # Narrowest pulse over the cases without upsets
    pulses = [waveform.min_pulse(*waves[case]["clk_out"], level, edges[case][0], waves[case]["clk_out"][0][-1])
              for case in CASES if case != "record"]
    figures["min_pulse_ns"] = min(pulses) * 1e9

    # Duty cycle at each word
    for word, window in DUTY.items():
        case, start, stop, _ = WINDOWS[window]
        figures[f"duty_{word}_pct"] = 100 * waveform.duty_cycle(*waves[case]["clk_out"], level, start, stop)

    # Placement of every edge, each toggle edge's own mean delay removed
    all_rising = np.concatenate([rising[case] for case in CASES if case != "record"])
    all_falling = np.concatenate([falling_after_start(rising[case], edges[case]) for case in CASES if case != "record"])
    errors = waveform.placement_errors(np.sort(all_rising), np.sort(all_falling), STEP)
    figures["placement_error_ps"] = float(np.max(np.abs(errors))) * 1e12

    # Time left to a late stretch copy
    resolution = np.concatenate([resolution_times(waves[case], level) for case in ("b", "first")])
    if resolution.size == 0:
        fail("no edge took a changed stretch copy, so the resolution time is not measured")
    figures["resolution_ns"] = float(np.min(resolution)) * 1e9
    say(f"resolution time over {resolution.size} edges with a changed copy")

    # Upsets of the fired-cell record
    made = {name: fault_seen(waves["record"], start, stop, level, 2 if name == "two" else 0)
            for name, start, stop in RECORD_CHECKS}
    back = {name: recovered(edges["record"], stop) for name, _, stop in RECORD_CHECKS}
    for name in made:
        figures[f"record_{name}_made"] = int(made[name])
        figures[f"record_{name}_recovered"] = int(back[name])
        if not made[name]:
            say(f"the upset for '{name}' left no such armed vector, so its recovery is not shown")
    figures["fired_record_recovered"] = int(all(made.values()) and all(back.values()))

    # Strongest fractional spur against the model's spur law
    case, start, stop, _ = WINDOWS["d"]
    carrier = 1 / (2 * SPUR_WORD * STEP)
    offset = waveform.strongest_spur(*waves[case]["clk_out"], level, carrier, start, stop)
    figures["spur_offset_mhz"] = offset * 1e-6
    law = model_spur_offset(SPUR_WORD)
    if law is not None:
        figures["spur_law_error_pct"] = 100 * abs(offset - law) / law
    return figures


def main():
    parser = argparse.ArgumentParser(description="Selector cases on transistors")
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only these cases and print what they give (while designing)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms that earlier runs left in $SIGNOFF_DIR")
    args = parser.parse_args()
    corner = Corner()
    cases = args.case or list(CASES)
    if args.measure_only:
        waves = {case: waveform.read_wrdata(corner.folder / f"selector_{case}.txt", VECTORS) for case in cases}
    else:
        waves = run_cases(corner, cases)
    if args.case:
        level = corner.vdd / 2
        for case in cases:
            found = waveform.crossings(*waves[case]["clk_out"], level, "both")
            say(f"case {case} half-periods in steps: " + " ".join(f"{step:.3f}" for step in np.diff(found) / STEP))
            times = resolution_times(waves[case], level)
            if times.size:
                say(f"case {case} resolution times ns: " + " ".join(f"{time * 1e9:.3f}" for time in times))
        return
    for name, value in measure(corner, waves).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    simulation.timed(main)
