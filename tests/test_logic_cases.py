"""Block parameter sets of the logic bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import make_blocks  # noqa: E402


def values(text):
    found = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("=", 1))
            found[name] = float(value)
    return found


@pytest.mark.parametrize("name", sorted(make_blocks.SETS))
def test_committed_cases_match_the_generator(name):
    print(f"comparing blocks_{name}.txt with its generator")
    written = (ROOT / "tests" / "cases" / f"blocks_{name}.txt").read_text()
    assert written == "\n".join(make_blocks.lines(name, make_blocks.SETS[name])) + "\n"


@pytest.mark.parametrize("vdda, code, volts", [
    (1.8, 14, 0.9), (1.8, 18, 0.99474), (1.8, 0, 0.56842), (1.8, 30, 1.27895),
    (1.71, 0, 0.54), (1.71, 30, 1.215), (1.89, 0, 0.59684), (1.89, 30, 1.34289),
])
def test_ladder_taps(vdda, code, volts):
    found = values("\n".join(make_blocks.lines("check", {"vdda": vdda})))
    assert found["vdda"] == vdda
    assert found[f"ladder_c{code}"] == pytest.approx(volts, abs=1e-5)


def test_taps_rise_with_the_code():
    found = values("\n".join(make_blocks.lines("check", {})))
    taps = [found[f"ladder_c{code}"] for code in range(31)]
    assert all(high - low == pytest.approx(1.8 / 76, abs=2e-5) for low, high in zip(taps, taps[1:]))


def test_flat_band_stays_under_400_mhz():
    # The band_top set's band 4 must never reach 400 MHz on the ladder
    changes = make_blocks.SETS["band_top"]
    values_used = make_blocks.TYPICAL | changes
    assert max(make_blocks.frequency(values_used, 4, volts / 1000) for volts in range(500, 1301, 10)) < 400
    assert make_blocks.frequency(values_used, 5, 0.9) > 400
