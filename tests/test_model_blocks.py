"""Block parameter tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bench_figures():
    vco = {f"f_b{band}_v{mv}": 300.0 + band * 20 + (mv - 900) * 0.3 for band in range(8) for mv in range(500, 1400, 100)}
    pump = {f"icp_c{code}": 10.0 + 4 * code for code in range(4)} | {"pulse_charge_fc": -0.25, "lock_i50_ua": 0.03}
    pfd = {"reset_pulse_ps": 348.0}
    ladder = {f"ladder_c{code}": 0.6 + 0.02 * code for code in range(31)} | {"ladder_r": 6000.0}
    comparator = {"trim_a_code": 19.0, "trim_b_code": 12.0, "trim_c_code": 16.0, "trim_d_code": 15.0}
    passives = {"r1": 15e3, "c1": 80e-12, "c2": 2.03e-12, "ring_input": 8.6e-15}
    return vco, pump, pfd, ladder, comparator, passives


# Figures to parameters

def test_units_and_offsets():
    print("block values from bench figures")
    values = blocks.block_values(*bench_figures())
    assert values["reset_pulse"] == pytest.approx(348e-12)
    assert values["lock_charge"] == pytest.approx(-0.25e-15)
    assert values["lock_i50"] == pytest.approx(0.03e-6)
    assert values["ring_input"] == pytest.approx(8.6e-15)
    assert values["icp_up_c2"] == pytest.approx(18.0) and values["icp_dn_c2"] == pytest.approx(18.0)
    assert values["f_b3_v1100"] == pytest.approx(420.0)
    # Code 19 trips up to 19 and holds at 20, so its offset lies 3.5 steps above the middle.
    assert values["offset_a"] == pytest.approx(7e-3)
    assert values["offset_b"] == pytest.approx(-7e-3)
    assert values["offset_c"] == pytest.approx(1e-3)
    assert values["offset_d"] == pytest.approx(-1e-3)
    assert values["trim_step"] == pytest.approx(2e-3)


def test_separate_pump_directions_win():
    vco, pump, pfd, ladder, comparator, passives = bench_figures()
    pump |= {f"icp_up_c{code}": 11.0 for code in range(4)} | {f"icp_dn_c{code}": 9.0 for code in range(4)}
    pump |= {"lock_charge_fc": 0.1, "lock_charge_fc_c2_v900": -0.05}
    values = blocks.block_values(vco, pump, pfd, ladder, comparator, passives)
    assert values["icp_up_c0"] == 11.0 and values["icp_dn_c0"] == 9.0
    assert values["lock_charge"] == pytest.approx(0.1e-15)
    assert values["lock_charge_c2_v900"] == pytest.approx(-0.05e-15)


def test_pump_current_at_50mhz_per_point():
    print("50 MHz pump current of each code and level")
    vco, pump, pfd, ladder, comparator, passives = bench_figures()
    pump |= {"lock_i50_ua_c3_v900": 0.0034, "lock_i50_ua_c1_v700": 0.0128, "lock_i100_ua_c3_v900": 0.0049}
    values = blocks.block_values(vco, pump, pfd, ladder, comparator, passives)
    assert values["lock_i50_c3_v900"] == pytest.approx(3.4e-9)
    assert values["lock_i50_c1_v700"] == pytest.approx(12.8e-9)
    assert not any(name.startswith("lock_i100") for name in values)
    pump["lock_i50_ua_c2_v900"] = float("nan")
    with pytest.raises(SystemExit):
        blocks.block_values(vco, pump, pfd, ladder, comparator, passives)


@pytest.mark.parametrize("bench, name", [(0, "f_b7_v500"), (1, "icp_c3"), (1, "pulse_charge_fc"), (2, "reset_pulse_ps"),
                                         (3, "ladder_c30"), (3, "ladder_r"), (4, "trim_d_code"), (5, "c2"),
                                         (1, "lock_i50_ua"), (5, "ring_input")])
def test_missing_figure_fails(bench, name):
    print(f"without {name}")
    figures = list(bench_figures())
    figures[bench] = dict(figures[bench])
    del figures[bench][name]
    if name == "f_b7_v500":
        figures[0] = {key: value for key, value in figures[0].items() if not key.startswith("f_b7_")} | {"f_b7_v900": 400.0}
    with pytest.raises(SystemExit):
        blocks.block_values(*figures)


@pytest.mark.parametrize("code", [32.0, -1.0, 15.5, float("nan")])
def test_garbled_trim_code_fails(code):
    figures = list(bench_figures())
    figures[4] = dict(figures[4], trim_a_code=code)
    with pytest.raises(SystemExit):
        blocks.block_values(*figures)


def test_nonpositive_figures_fail():
    figures = list(bench_figures())
    figures[2] = {"reset_pulse_ps": -5.0}
    with pytest.raises(SystemExit):
        blocks.block_values(*figures)
    figures = list(bench_figures())
    figures[1] = dict(figures[1], icp_c1=0.0)
    with pytest.raises(SystemExit):
        blocks.block_values(*figures)


# Filter from the netlist

def test_filter_devices_and_values():
    print("filter with a split resistor")
    devices = blocks.filter_devices((CASES / "filter_split.spice").read_text())
    names = [device[0] for device in devices]
    assert names == ["XR1A", "XR1B", "XR1C", "XC1A", "XC1B", "XC2", "Cw_vctrl"]
    assert devices[2][3] == "w=1 l=15"
    assert devices[-1][4] == pytest.approx(30e-15)
    found = {"r_xr1a": 5e3, "r_xr1b": 20e3, "r_xr1c": 20e3, "c_xc1a": 40e-12, "c_xc1b": 41e-12, "c_xc2": 2e-12}
    values = blocks.filter_values(devices, found)
    # 5 k in series with 20 k parallel to 20 k
    assert values["r1"] == pytest.approx(15e3)
    assert values["c1"] == pytest.approx(81e-12)
    assert values["c2"] == pytest.approx(2.03e-12)


def test_resistance_both_orders_and_no_path():
    network = [("a", "m", 1e3), ("m", "b", 3e3)]
    assert blocks.resistance(network, "a", "b") == pytest.approx(4e3)
    assert blocks.resistance(list(reversed(network)), "a", "b") == pytest.approx(4e3)
    assert blocks.resistance([("b", "a", 2e3)], "a", "b") == pytest.approx(2e3)
    with pytest.raises(SystemExit):
        blocks.resistance([("a", "m", 1e3), ("n", "b", 1e3)], "a", "b")


def test_filter_missing_or_garbled_fails():
    with pytest.raises(SystemExit):
        blocks.filter_devices("* no filter here\n.subckt pump a b\n.ends\n")
    devices = blocks.filter_devices((CASES / "filter_split.spice").read_text())
    with pytest.raises(SystemExit):
        blocks.filter_values(devices, {"r_xr1a": 5e3})
    with pytest.raises(SystemExit):
        blocks.spice_number("3x4")


def test_blocks_file_round_trip(tmp_path):
    values = blocks.block_values(*bench_figures())
    path = tmp_path / "blocks.txt"
    blocks.write_blocks(path, values, "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ")
    read = dict(line.split(" = ") for line in lines[1:])
    assert float(read["reset_pulse"]) == pytest.approx(348e-12)
    assert len(read) == len(values)


# Ring input on vctrl

def test_ring_input_read_and_refused():
    print("ring input capacitance from its run")
    assert blocks.ring_input({"ring_input": 8.6e-15}) == pytest.approx(8.6e-15)
    for found in ({}, {"ring_input": -8.6e-15}, {"ring_input": 0.0}, {"ring_input": 8.6e-9}, {"ring_input": float("nan")}):
        with pytest.raises(SystemExit):
            blocks.ring_input(found)


def test_ring_input_deck_reads_the_reference_frequency():
    class Place:
        netlist, header = "cells.spice", "header.spice"
    text = blocks.ring_input_deck(Place())
    assert "ac lin 1 5e+07 5e+07" in text
    assert "let c = -imag(i(vvc))/(2*pi*5e+07)" in text
    assert text.splitlines()[-2] == '.include "header.spice"'


# Bench decks for the blocks file

def test_vco_deck_stops_after_curves():
    print("vco deck with its start-up runs switched off")
    body = blocks.bench_text("vco")
    assert ".param curves_only=1" in body.splitlines()
    assert ".param curves_only=0" not in body
    assert blocks.bench_text("pump") == blocks.bench_body("pump")


@pytest.mark.parametrize("text", ["* no switch\n.control\n.endc\n",
                                  ".param curves_only=0\n.param curves_only=0\n",
                                  ".param curves_only = 0\n"])
def test_vco_deck_without_one_switch_fails(monkeypatch, text):
    print(f"vco deck of {len(text.splitlines())} lines")
    monkeypatch.setattr(blocks, "bench_body", lambda name: text)
    with pytest.raises(SystemExit):
        blocks.bench_text("vco")
