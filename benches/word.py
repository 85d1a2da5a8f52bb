#!/usr/bin/env python3
"""Word bench"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from blocks import spice_number  # noqa: E402
from simulation import ROOT, Corner, Stream, deck, fail, say, stream_control, timed  # noqa: E402

START = 25e-9
PAUSE = 10e-9
GIGABYTES = 2.5
VECTORS = ["v(clk_out)"]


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


def measure(corner, data):
    """Mean frequency, its error against 1600/W MHz and the narrowest pulse after the start."""
    t, v = data["v(clk_out)"]
    edges = waveform.crossings(t, v, corner.vdd / 2, "rise")
    edges = waveform.whole_cycle_edges(edges[edges >= START], corner.word)
    frequency = waveform.mean_frequency(edges)
    return {"mean_frequency_mhz": frequency * 1e-6,
            "frequency_error_pct": waveform.frequency_error_pct(frequency, corner.word),
            "min_pulse_ns": waveform.min_pulse(t, v, corner.vdd / 2, START, t[-1]) * 1e9}


def main():
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd:g} V, W = {corner.word:g}")
    lines = bench_lines()
    stop = stop_time(lines)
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
