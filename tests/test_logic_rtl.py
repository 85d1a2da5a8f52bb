"""Icarus tests of the control logic"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def simulate(folder, top, sources):
    """Compile and run one Icarus testbench and return its output."""
    compiled = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", top, *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout


def figure(text, name):
    """The one integer figure NAME in an output."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def test_arithmetic_known_answers(tmp_path):
    sources = [ROOT / "rtl" / "serial_multiplier.sv", ROOT / "rtl" / "serial_divider.sv",
               ROOT / "tests" / "logic" / "arithmetic_test.sv"]
    assert figure(simulate(tmp_path, "arithmetic_test", sources), "arithmetic_failures") == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    sources = [*RTL, ROOT / "tests" / "logic" / "reset_test.sv"]
    assert figure(simulate(tmp_path, "reset_test", sources), "reset_unknowns") == 0


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    # Drop the reset of the trim codes, which reach four output buses
    mutant = tmp_path / "rtl"
    mutant.mkdir()
    for source in RTL:
        text = source.read_text()
        if source.name == "trim_search.sv":
            reset = "for (int core = 0; core < 4; core++) codes[core] <= 5'd16;"
            assert reset in text
            text = text.replace(reset, ";")
        (mutant / source.name).write_text(text)
    sources = [*sorted(mutant.glob("*.sv")), ROOT / "tests" / "logic" / "reset_test.sv"]
    assert figure(simulate(tmp_path, "reset_test", sources), "reset_unknowns") == 20


def test_figure_must_be_printed_once():
    assert figure("reset_unknowns = 3\n", "reset_unknowns") == 3
    for text in ("", "reset_unknowns = 3\nreset_unknowns = 3\n", "reset_unknowns = x\n"):
        try:
            figure(text, "reset_unknowns")
        except AssertionError:
            continue
        raise AssertionError(f"accepted {text!r}")


def test_watchdog_flags_and_answers_each_gap(tmp_path):
    sources = [*RTL, ROOT / "tests" / "logic" / "watchdog_test.sv"]
    output = simulate(tmp_path, "watchdog_test", sources)
    print(output)
    assert figure(output, "watchdog_failures") == 0


def test_watchdog_test_sees_a_slow_timeout(tmp_path):
    # Wait 64 fb edges in place of 16
    mutant = tmp_path / "rtl"
    mutant.mkdir()
    for source in RTL:
        text = source.read_text()
        if source.name == "fb_counter.sv":
            timeout = "localparam logic [4:0] TIMEOUT = 5'd16;"
            assert timeout in text
            text = text.replace(timeout, "localparam logic [6:0] TIMEOUT = 7'd64;").replace("logic [4:0] quiet;", "logic [6:0] quiet;")
            text = text.replace("quiet + 5'd1", "quiet + 7'd1").replace("TIMEOUT - 5'd1", "TIMEOUT - 7'd1")
        (mutant / source.name).write_text(text)
    sources = [*sorted(mutant.glob("*.sv")), ROOT / "tests" / "logic" / "watchdog_test.sv"]
    assert figure(simulate(tmp_path, "watchdog_test", sources), "watchdog_failures") > 0


def mutant_sources(folder, top_test, old, new):
    """The RTL with one change to fb_counter.sv, and the test that runs on it."""
    mutant = folder / "rtl"
    mutant.mkdir()
    for source in RTL:
        text = source.read_text()
        if source.name == "fb_counter.sv":
            assert old in text
            text = text.replace(old, new)
        (mutant / source.name).write_text(text)
    return [*sorted(mutant.glob("*.sv")), ROOT / "tests" / "logic" / top_test]


def test_detector_flags_a_missed_reference_edge(tmp_path):
    sources = [*RTL, ROOT / "tests" / "logic" / "detector_test.sv"]
    output = simulate(tmp_path, "detector_test", sources)
    print(output)
    assert figure(output, "detector_failures") == 0


def test_detector_test_sees_a_detector_out_of_lock(tmp_path):
    # Watch dn whether or not the loop is locked
    sources = mutant_sources(tmp_path, "detector_test.sv", "assign missed = armed && locked_fb && dn_at_edge;",
                             "assign missed = dn_at_edge;")
    assert figure(simulate(tmp_path, "detector_test", sources), "detector_failures") > 0


def test_detector_test_sees_no_detector(tmp_path):
    # Leave the short gaps to the watchdog
    sources = mutant_sources(tmp_path, "detector_test.sv", "assign missed = armed && locked_fb && dn_at_edge;",
                             "assign missed = 1'b0;")
    assert figure(simulate(tmp_path, "detector_test", sources), "detector_failures") > 0


def test_depth_hold_loads_and_gives_back(tmp_path):
    sources = [*RTL, ROOT / "tests" / "logic" / "depth_hold_test.sv"]
    output = simulate(tmp_path, "depth_hold_test", sources)
    print(output)
    assert figure(output, "depth_hold_failures") == 0


def test_depth_hold_test_sees_a_stale_hand_back(tmp_path):
    # Give the depth back on the stale taken from before the loss
    mutant = tmp_path / "rtl"
    mutant.mkdir()
    for source in RTL:
        text = source.read_text()
        if source.name == "depth_hold.sv":
            old = "end else if (seen_busy && !ref_lost) begin"
            assert old in text
            text = text.replace(old, "end else if (!ref_lost) begin")
        (mutant / source.name).write_text(text)
    sources = [*sorted(mutant.glob("*.sv")), ROOT / "tests" / "logic" / "depth_hold_test.sv"]
    assert figure(simulate(tmp_path, "depth_hold_test", sources), "depth_hold_failures") > 0


def holdover_loads(folder):
    """Output of the holdover load test on the RTL."""
    output = simulate(folder, "holdover_load_test", [*RTL, ROOT / "tests" / "logic" / "holdover_load_test.sv"])
    print(output)
    return output


def test_word_written_after_the_return_is_loaded_after_the_hand_back(tmp_path):
    assert figure(holdover_loads(tmp_path), "write_after_return_failures") == 0


def test_word_and_depth_hold_around_every_word_load_edge(tmp_path):
    assert figure(holdover_loads(tmp_path), "return_mid_pulse_failures") == 0


def test_stop_during_a_load_still_forces_depth_one(tmp_path):
    assert figure(holdover_loads(tmp_path), "stop_during_load_failures") == 0
