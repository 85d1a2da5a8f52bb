#!/usr/bin/env python3
"""Word bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from blocks import spice_number  # noqa: E402
from simulation import ROOT, Corner, Stream, deck, fail, say, stream_control, timed  # noqa: E402

START = 25e-9
STEP = 2.5e-9 / 8
PAUSE = 10e-9
GIGABYTES = 2.5
VECTORS = (["v(clk_out)"] + [f"v(ph{phase})" for phase in range(8)]
           + [f"v(xselector.armedb{phase})" for phase in range(8)])


def bench_lines():
    """The word deck's circuit and transient, without its title, includes, saves, batch control and end."""
    lines = (ROOT / "benches" / "word.sp").read_text().splitlines()[1:]
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n?", "", "\n".join(lines) + "\n")
    return [line for line in text.splitlines()
            if line.strip().lower() != ".end" and not line.lower().startswith((".include", ".save"))]


def stop_time(lines):
    for line in lines:
        found = re.match(r"\.tran\s+\S+\s+(\S+)", line.strip(), re.IGNORECASE)
        if found:
            return spice_number(found[1])
    fail("the word deck has no .tran line")


def arming_slack(data, level, start, stop):
    """Least time from a cell's arming to the next rise of its own phase, over the window.

    A cell armed after its phase has risen fires a ring period late, which edge_errors counts.
    """
    slack = None
    for phase in range(8):
        armed = waveform.crossings(*data[f"v(xselector.armedb{phase})"], level, "fall")
        rises = waveform.crossings(*data[f"v(ph{phase})"], level, "rise")
        for time in armed[(armed >= start) & (armed <= stop)]:
            later = rises[rises > time]
            if later.size:
                gap = later[0] - time
                slack = gap if slack is None else min(slack, gap)
    if slack is None:
        fail("no cell was armed inside the measured window")
    return slack


def run_length(deck_stop, word):
    """Stop a little over one whole cycle of phases, paths and fraction after the start, or at the deck's stop."""
    period = 2 * word * STEP
    return min(deck_stop, START + (waveform.cycle_periods(word) + 2) * period)


def measure(corner, data):
    """Mean frequency and its error against 1600/W MHz, the edges out of pattern and the narrowest pulse.

    Every figure is taken over whole cycles of phases, paths and fraction after the start, which
    for a word of quarter steps is eight patterns of its half-periods or more.
    """
    t, v = data["v(clk_out)"]
    level = corner.vdd / 2
    rising = waveform.crossings(t, v, level, "rise")
    whole = waveform.whole_cycle_edges(rising[rising >= START], corner.word)
    cycles = (whole.size - 1) // waveform.cycle_periods(corner.word)
    edges = np.sort(np.concatenate([rising, waveform.crossings(t, v, level, "fall")]))
    edges = edges[(edges >= whole[0]) & (edges <= whole[-1])]
    frequency = waveform.mean_frequency(whole)
    slack = arming_slack(data, level, whole[0], whole[-1])
    error = waveform.frequency_error_pct(frequency, corner.word)
    say(f"{cycles} whole cycles from {whole[0] * 1e9:.2f} to {whole[-1] * 1e9:.2f} ns, signed frequency error {error:.4f}%")
    return {"mean_frequency_mhz": frequency * 1e-6,
            "frequency_error_pct": abs(error),
            "edge_errors": waveform.edge_errors(edges, corner.word, STEP),
            "whole_cycles": cycles,
            "arming_slack_ps": slack * 1e12,
            "min_pulse_ns": waveform.min_pulse(t, v, level, START, t[-1]) * 1e9}


def main():
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd:g} V, W = {corner.word:g}")
    lines = bench_lines()
    stop = run_length(stop_time(lines), corner.word)
    lines = [re.sub(r"^(\.tran\s+\S+\s+)\S+", lambda found: f"{found[1]}{stop * 1e9:.4g}n", line, flags=re.IGNORECASE)
             for line in lines]
    text = deck(corner, "word bench", "\n".join(lines) + "\n" + stream_control(VECTORS))

    # Follow the selector's run, so that its progress shows
    say(f"selector started, 0 to {stop * 1e9:g} ns")
    started = time.monotonic()
    with Stream(corner, "word", text, VECTORS, GIGABYTES) as session:
        pause = PAUSE
        while pause < stop - PAUSE / 2:
            session.run_to(pause)
            spent = time.monotonic() - started
            say(f"selector reached {pause * 1e9:g} of {stop * 1e9:g} ns after {spent / 60:.1f} min, "
                f"about {spent / pause * (stop - pause) / 60:.1f} min left")
            pause += PAUSE
        data = session.run_to()
    say(f"selector finished at {data['v(clk_out)'][0][-1] * 1e9:.1f} ns after {(time.monotonic() - started) / 60:.1f} min")

    for name, value in measure(corner, data).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(timed(main))
