"""Selector bench measurement tests"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import selector  # noqa: E402

DELTA = 312.5e-12
STOP = 10e-9
GRID = np.arange(0, STOP, 1e-12)
SLOPE = 20e-12


def levels(changes, start=0.0):
    """A 0 to 1 waveform on the grid that moves to each (time, level) in turn with linear edges."""
    v = np.full_like(GRID, start)
    for time, level in changes:
        before = np.interp(time, GRID, v)
        ramp = np.clip((GRID - time) / SLOPE, 0, 1)
        v = np.where(GRID >= time, before + (level - before) * ramp, v)
    return GRID, v


def edge_waves():
    """W = 4 with cells 0 and 4 in turn, edges every 4 steps from 1 ns, path A incoming at even edges."""
    edges = 1e-9 + np.arange(7) * 4 * DELTA
    closes = edges + 3 * DELTA + 0.3e-9
    cells = [0, 4] * 4
    waves = {
        "xselector.pulse": levels([c for e in edges for c in ((e, 1), (e + 3 * DELTA, 0))]),
        "xselector.latch_en": levels([c for e, close in zip(edges, closes) for c in ((e + 0.2e-9, 1), (close, 0))]),
        # The select moves 0.1 ns after each close to the path incoming after the next edge
        "xselector.select": levels([(close + 0.1e-9, 1 - k % 2) for k, close in enumerate(closes)]),
    }
    for q in range(8):
        changes = []
        for k, edge in enumerate(edges):
            if cells[k] == q:
                changes += [(edge - 1.0e-9, 0), (edge + 0.3e-9, 1)]
        waves[f"xselector.armedb{q}"] = levels(changes, start=1)
        waves[f"xselector.xaccumulator.copy{q}"] = levels([])
        waves[f"xselector.xaccumulator.held_a{q}"] = levels([], start=float(q == 0))
        waves[f"xselector.xaccumulator.held_b{q}"] = levels([], start=float(q == 4))
        waves[f"xselector.xphase_mux.d{q}"] = levels([])
    for path in "ab":
        for k in range(3):
            waves[f"xselector.xaccumulator.rot_{path}{k}"] = levels([], start=float(k == 0))
    return waves, edges, closes


def test_resolution_times_known_answer():
    waves, edges, closes = edge_waves()

    # Edges 2 and 4 fire cell 0 with path A incoming, whose select holds cell 0 and takes copy 6
    waves["xselector.xaccumulator.copy6"] = levels([(3.0e-9, 1), (5.5e-9, 0)])
    waves["xselector.xaccumulator.rot_a1"] = levels([(3.2e-9, 1), (5.7e-9, 0)])
    waves["xselector.xaccumulator.rot_a0"] = levels([(3.15e-9, 0), (5.65e-9, 1)], start=1)
    # At edge 2 a latch input follows the rotate selects 100 ps later; at edge 4 the select had
    # already moved it, so the delay of edge 2 stands in
    waves["xselector.xphase_mux.d4"] = levels([(2.6e-9, 1), (3.3e-9, 0)])
    waves["xselector.xphase_mux.d5"] = levels([(3.3e-9, 1), (5.6e-9, 0)])
    times = selector.resolution_times(waves, 0.5)
    first = closes[2] - 3.2e-9 - 0.1e-9
    second = closes[4] - 5.7e-9 - 0.1e-9
    assert times == pytest.approx([first, second], abs=2e-12)


def test_resolution_times_skip_unchanged_copies():
    waves, _, _ = edge_waves()
    waves["xselector.xaccumulator.copy2"] = levels([(0.2e-9, 1)])
    assert selector.resolution_times(waves, 0.5).size == 0


def test_resolution_times_unknown_delay():
    # Rotate selects that move with no latch input after them leave the delay unknown
    waves, _, _ = edge_waves()
    waves["xselector.xaccumulator.copy6"] = levels([(3.0e-9, 1)])
    waves["xselector.xaccumulator.rot_a1"] = levels([(3.2e-9, 1)])
    with pytest.raises(ValueError):
        selector.resolution_times(waves, 0.5)


def test_resolution_times_missing_vector():
    waves, _, _ = edge_waves()
    del waves["xselector.xaccumulator.copy6"]
    with pytest.raises(KeyError):
        selector.resolution_times(waves, 0.5)


def test_armed_cell():
    waves, edges, _ = edge_waves()
    assert selector.armed_cell(waves, edges[1] - 0.1e-9, 0.5) == 4
    assert selector.armed_cell(waves, edges[2] - 0.1e-9, 0.5) == 0
    waves["xselector.armedb3"] = levels([(0, 0)], start=0)
    assert selector.armed_cell(waves, edges[2] - 0.1e-9, 0.5) is None


def test_fault_seen():
    waves = {f"xselector.armedb{q}": levels([], start=1) for q in range(8)}
    waves["xselector.armedb2"] = levels([(2e-9, 0), (5e-9, 1)], start=1)
    waves["xselector.armedb5"] = levels([(4.7e-9, 0), (4.8e-9, 1), (6e-9, 0), (6.4e-9, 1)], start=1)

    # Two armed for 80 ps is a handover, for 300 ps a fault
    assert not selector.fault_seen(waves, 4e-9, 5.5e-9, 0.5, 2)
    assert selector.fault_seen(waves, 1e-9, 8e-9, 0.5, 0)
    assert not selector.fault_seen(waves, 2.5e-9, 4.5e-9, 0.5, 0)
    waves["xselector.armedb5"] = levels([(4.5e-9, 0), (4.8e-9, 1)], start=1)
    assert selector.fault_seen(waves, 4e-9, 5.5e-9, 0.5, 2)


def test_recovered():
    edges = 1e-9 + np.arange(12) * 4 * DELTA
    assert selector.recovered(edges, edges[-1] + 0.5e-9)
    late = edges.copy()
    late[-1] += DELTA
    assert not selector.recovered(late, late[-1] + 0.5e-9)
    assert not selector.recovered(edges, edges[-1] + 20 * DELTA)
    assert not selector.recovered(edges[:5], edges[4] + 0.1e-9)


def test_deck_drops_own_includes(tmp_path, monkeypatch):
    corner = SimpleNamespace(netlist=tmp_path / "cells.spice", header=tmp_path / "header.spice")
    corner.netlist.write_text(".subckt phase_mux_cell d en enb ph clr armedb q vddd vss\n.ends\n")
    text = selector.deck(corner, "a")
    lines = text.splitlines()
    assert lines[0].startswith("Selector case a")
    assert f'.include "{corner.netlist}"' in lines
    assert lines[-2] == f'.include "{corner.header}"' and lines[-1] == ".end"
    assert not any("../spice" in line for line in lines)
    assert sum(line.strip().lower() == ".end" for line in lines) == 1


def test_deck_missing_case():
    corner = SimpleNamespace(netlist=Path("cells.spice"), header=Path("header.spice"))
    with pytest.raises(FileNotFoundError):
        selector.deck(corner, "nocase")


RUSAGE = """Total elapsed time (seconds) = 109.026
Total iterations = 2715
Transient iterations = 2633
Circuit Equations = 1582
Transient timepoints = 570
Accepted timepoints = 526
Rejected timepoints = 44
Total analysis time (seconds) = 87.7908
Transient iterations for the last time point = 0
"""


def test_run_statistics_known_answer():
    print("reading the run statistics of a case log")
    counts = selector.run_statistics("selector_first: transient starting\n" + RUSAGE)
    assert counts == {"accepted": 526, "rejected": 44, "iterations": 2715, "seconds": pytest.approx(87.7908)}


def test_run_statistics_missing_line():
    with pytest.raises(ValueError, match="Rejected timepoints"):
        selector.run_statistics(RUSAGE.replace("Rejected timepoints = 44\n", ""))


def test_run_statistics_garbled_number():
    with pytest.raises(ValueError, match="Accepted timepoints"):
        selector.run_statistics(RUSAGE.replace("= 526", "= five"))


def test_falling_after_start_drops_start_fall():
    edges = np.array([0.4e-9, 1.0e-9, 2.25e-9, 3.5e-9, 4.75e-9])
    down = selector.falling_after_start(np.array([1.0e-9, 3.5e-9]), edges)
    assert np.array_equal(down, [2.25e-9, 4.75e-9])


def test_falling_after_start_keeps_falls_after_first_rise():
    edges = np.array([1.0e-9, 2.25e-9, 3.5e-9])
    down = selector.falling_after_start(np.array([1.0e-9, 3.5e-9]), edges)
    assert down.size == 1 and down[0] == 2.25e-9


def test_falling_after_start_no_rise():
    with pytest.raises(ValueError):
        selector.falling_after_start(np.array([]), np.array([0.4e-9]))


def test_deck_names_inner_nets_of_the_schematic(tmp_path):
    corner = SimpleNamespace(netlist=tmp_path / "cells.spice", header=tmp_path / "header.spice")
    corner.netlist.write_text(".subckt phase_mux_cell d en enb ph clr armedb q vddd vss\n.ends\n")
    text = selector.deck(corner, "a")
    assert "v(xselector.xphase_mux.xcell0.x)=0" in text


def test_deck_names_inner_nets_of_the_extracted_mux(tmp_path):
    corner = SimpleNamespace(netlist=tmp_path / "cells.spice", header=tmp_path / "header.spice")
    corner.netlist.write_text(".subckt phase_mux ph0 vddd vss\nX12 d0 latch_enb xcell0_x vddd sky130_fd_pr__pfet_01v8\n.ends\n")
    text = selector.deck(corner, "a")
    assert "v(xselector.xphase_mux.xcell0_x)=0" in text and "xcell0.x" not in text
    assert "v(xselector.xphase_mux.d0)" in text
