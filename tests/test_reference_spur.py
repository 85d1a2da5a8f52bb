"""Reference spur from vctrl ripple and from the pump's 50 MHz current"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402

PERIOD = lock.REFERENCE_PERIOD
MODEL = ROOT / "build" / "model" / "zamfly_model"
TYPICAL = ROOT / "tests" / "cases" / "blocks_typical.txt"


def ripple(amplitude, second=0.0, phase=0.7, start=3.3e-9, cycles=14, seed=5):
    """vctrl at 0.9 V with a 50 MHz sine, a 100 MHz one and unevenly spaced samples, as a simulator leaves them."""
    steps = np.random.default_rng(seed).uniform(5e-12, 25e-12, int(cycles * PERIOD / 10e-12))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= start + cycles * PERIOD]
    angle = 2 * np.pi * t / PERIOD
    return t, 0.9 + amplitude * np.sin(angle + phase) + second * np.cos(2 * angle)


# Vctrl ripple to dBc

def test_known_ripple_gives_known_spur():
    print("5.93 mV at 50 MHz with 300 MHz/V")
    t, v = ripple(5.93e-3, second=3e-3)
    start = 41.7e-9
    amplitude, spur = lock.ripple_spur(t, v, start, start + 10 * PERIOD, 300)
    # 300 MHz/V times 5.93 mV is 1.779 MHz, an index of 0.03558 at 50 MHz, so each sideband is 0.01779.
    assert amplitude == pytest.approx(5.93e-3, rel=1e-3)
    assert spur == pytest.approx(-35.0, abs=0.01)


def test_factor_of_two_in_ripple_and_gain():
    t, v = ripple(183e-6)
    window = (t[0] + 2e-9, t[0] + 2e-9 + 10 * PERIOD)
    amplitude, spur = lock.ripple_spur(t, v, *window, 280)
    print(f"183 uV at 280 MHz/V gives {spur:.2f} dBc")
    assert amplitude == pytest.approx(183e-6, rel=1e-3)
    assert spur == pytest.approx(20 * math.log10(280e6 * 183e-6 / 100e6), abs=0.01)
    t, doubled = ripple(366e-6)
    assert lock.ripple_spur(t, doubled, *window, 280)[1] - spur == pytest.approx(6.02, abs=0.01)
    assert spur - lock.ripple_spur(t, v, *window, 140)[1] == pytest.approx(6.02, abs=0.01)


def test_other_harmonics_stay_out():
    print("100 MHz alone beside a small 50 MHz line")
    t, v = ripple(10e-6, second=5e-3)
    amplitude, _ = lock.ripple_spur(t, v, t[0], t[0] + 10 * PERIOD, 300)
    assert amplitude == pytest.approx(10e-6, rel=0.02)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "fraction", "outside", "coarse", "no gain"])
def test_missing_or_garbled_input_fails(case):
    print(f"ripple spur with a {case} input")
    t, v = ripple(183e-6)
    start, stop, kvco = t[0] + 1e-9, t[0] + 1e-9 + 10 * PERIOD, 280
    if case == "empty":
        t, v = t[:0], v[:0]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "short":
        v = v[:-1]
    elif case == "fraction":
        stop -= PERIOD / 3
    elif case == "outside":
        stop += 4 * PERIOD
    elif case == "coarse":
        t, v = t[::400], v[::400]
    else:
        kvco = 0
    with pytest.raises(SystemExit):
        lock.ripple_spur(t, v, start, stop, kvco)


# Model spur from the pump's current

def blocks_file(folder, extra):
    path = folder / "blocks.txt"
    path.write_text(TYPICAL.read_text() + "".join(f"{name} = {value}\n" for name, value in extra.items()))
    return path


def loop_figures(path):
    run = subprocess.run([str(MODEL), "loop", str(path)], capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    return run, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout)}


def test_model_spur_from_current(built_model, tmp_path):
    run, found = loop_figures(blocks_file(tmp_path, {"lock_i50": 30e-9, "ring_input": 8.6e-15}))
    assert run.returncode == 0, run.stderr

    # 30 nA through R1 with C1, beside C2 and the ring's input, at 50 MHz
    s = 2j * math.pi * 50e6
    branch, shunt = 15e3 + 1 / (s * 80e-12), 1 / (s * (2e-12 + 8.6e-15))
    expected = 30e-9 * abs(branch * shunt / (branch + shunt))
    assert found["lock_i50_ua"] == pytest.approx(0.03)
    assert found["ripple_uv"] == pytest.approx(expected * 1e6, rel=1e-4)
    spur = 20 * math.log10(found["kvco_mhz_per_v"] * 1e6 * expected / (2 * 50e6))
    assert found["reference_spur_dbc"] == pytest.approx(spur, abs=0.01)

    # Twice the current is 6 dB more
    _, doubled = loop_figures(blocks_file(tmp_path, {"lock_i50": 60e-9, "ring_input": 8.6e-15}))
    assert doubled["reference_spur_dbc"] - found["reference_spur_dbc"] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("extra", [{"ring_input": 8.6e-15}, {"lock_i50": 30e-9}, {"lock_i50": 0, "ring_input": 8.6e-15}])
def test_model_spur_without_its_inputs_fails(built_model, tmp_path, extra):
    run, found = loop_figures(blocks_file(tmp_path, extra))
    assert run.returncode != 0
    assert "reference_spur_dbc" not in found
    assert "zamfly_model:" in run.stderr
