"""Stretch latency sweep tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "latency.cpp"

# Hand-worked case: Δ = 0.3125 ns, samples every 2Δ, decision 0.5 ns, no aperture or
# resolution, depth 2, slower toggle edge 0.3 ns. At W = 4 on odd phases a crossing just after
# the sample at 0.625 ns is seen at 1.25 ns, stretches from 1.75 ns, misses the edge at
# 1.5625 ns, is taken by the edge at 2.8125 ns, and the next edge comes at
# 4.0625 + 0.625 + 0.3 ns, 4.3234 ns after a crossing at 0.6641 ns. On even phases the
# same crossing gives 4.0109 ns.
HAND = {
    "step_ns": 0.3125,
    "depth": 2,
    "decision_ns": 0.5,
    "aperture_ns": 0,
    "resolution_even_ns": 0,
    "resolution_odd_ns": 0,
    "clock_to_pulse_rise_ns": 0.3,
    "clock_to_pulse_fall_ns": 0.2,
}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    compiler = shutil.which("g++")
    assert compiler, "g++ is not on PATH"
    binary = tmp_path_factory.mktemp("latency") / "latency"
    build = subprocess.run([compiler, "-std=c++17", "-O2", "-Wall", "-o", str(binary), str(SOURCE)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return binary


def run(program, folder, values=None, text=None):
    path = folder / "delays.txt"
    if text is None:
        text = "".join(f"{name} = {value}\n" for name, value in values.items())
    path.write_text(text)
    result = subprocess.run([str(program), str(path)], capture_output=True, text=True, timeout=60)
    print(f"latency: exit {result.returncode}")
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# Known answers

def test_hand_case(program, tmp_path):
    found = figures(run(program, tmp_path, HAND))
    assert found["worst1_w4_latency_ns"] == pytest.approx(4.3234375, abs=1e-4)
    assert found["worst1_w4_parity"] == 1
    assert found["worst1_w4_after_edge_ns"] == pytest.approx(0.6640625 - 0.3125, abs=1e-6)
    assert found["worst2_w4_latency_ns"] == pytest.approx(4.0109375, abs=1e-4)
    assert found["worst2_w4_parity"] == 0
    assert found["latency_w4_ns"] == pytest.approx(4.3234375, abs=1e-4)


def test_every_word_printed(program, tmp_path):
    found = figures(run(program, tmp_path, HAND))
    for name in ["w4", "w4p25", "w4p5", "w4p75", "w5", "w5p25", "w5p5", "w5p75", "w6"]:
        assert f"latency_{name}_ns" in found
    assert found["latency_worst_ns"] == max(value for name, value in found.items()
                                            if name.startswith("latency_w"))
    assert found["latency_w6_ns"] > found["latency_w4_ns"]


def test_depth_and_step_scale(program, tmp_path):
    # Depth 1 takes exactly one step off the late edge
    base = figures(run(program, tmp_path, HAND))["latency_w4_ns"]
    shallow = figures(run(program, tmp_path, HAND | {"depth": 1}))["latency_w4_ns"]
    assert base - shallow == pytest.approx(0.3125, abs=1e-6)

    # Doubling every time doubles the latency, not the other way round
    doubled = {name: value * 2 if name.endswith("_ns") else value for name, value in HAND.items()}
    assert figures(run(program, tmp_path, doubled))["latency_w4_ns"] == pytest.approx(2 * base, abs=1e-5)


def test_aperture_sign(program, tmp_path):
    # A later trip adds to the latency, an earlier one takes away
    base = figures(run(program, tmp_path, HAND))["latency_w4_ns"]
    late = figures(run(program, tmp_path, HAND | {"aperture_ns": 0.078125}))["latency_w4_ns"]
    early = figures(run(program, tmp_path, HAND | {"aperture_ns": -0.078125}))["latency_w4_ns"]
    assert late - base == pytest.approx(0.078125, abs=1e-6)
    assert early - base == pytest.approx(-0.078125, abs=1e-6)


# Worst picks in both orders

def test_slower_toggle_edge_either_order(program, tmp_path):
    one = figures(run(program, tmp_path, HAND | {"clock_to_pulse_rise_ns": 0.3, "clock_to_pulse_fall_ns": 0.2}))
    other = figures(run(program, tmp_path, HAND | {"clock_to_pulse_rise_ns": 0.2, "clock_to_pulse_fall_ns": 0.3}))
    assert one["latency_w4_ns"] == other["latency_w4_ns"] == pytest.approx(4.3234375, abs=1e-4)


def test_worse_parity_either_order(program, tmp_path):
    # A resolution time of 0.5 ns on one parity makes that parity wait for the next edge
    even_slow = figures(run(program, tmp_path, HAND | {"resolution_even_ns": 0.5, "resolution_odd_ns": 0}))
    odd_slow = figures(run(program, tmp_path, HAND | {"resolution_even_ns": 0, "resolution_odd_ns": 0.5}))
    assert even_slow["worst1_w4_parity"] == 0
    assert odd_slow["worst1_w4_parity"] == 1
    assert even_slow["worst1_w4_latency_ns"] > even_slow["worst2_w4_latency_ns"]
    assert odd_slow["worst1_w4_latency_ns"] > odd_slow["worst2_w4_latency_ns"]


# Bad input

@pytest.mark.parametrize("text", [
    "".join(f"{name} = {value}\n" for name, value in HAND.items() if name != "decision_ns"),
    "".join(f"{name} = {value}\n" for name, value in HAND.items()).replace("= 0.5", "= 0.5x"),
    "".join(f"{name} = {value}\n" for name, value in HAND.items()) + "decision_ns = 0.4\n",
    "".join(f"{name} = {value}\n" for name, value in HAND.items()) + "comparator delay\n",
    "".join(f"{name} = {value}\n" for name, value in HAND.items()) + "nokit_ns = 1\n",
    "".join(f"{name} = {value}\n" for name, value in HAND.items()).replace("depth = 2", "depth = 3"),
    "".join(f"{name} = {value}\n" for name, value in HAND.items()).replace("step_ns = 0.3125", "step_ns = -0.3125"),
    "",
])
def test_bad_input_fails(program, tmp_path, text):
    result = run(program, tmp_path, text=text)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(program, tmp_path):
    result = subprocess.run([str(program), str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
