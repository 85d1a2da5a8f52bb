"""Loop model tests"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "zamfly_model"
TYPICAL = ROOT / "tests" / "cases" / "blocks_typical.txt"


@pytest.fixture(scope="module")
def built():
    print("building and running the model's own tests")
    run = subprocess.run(["make", "-C", str(ROOT / "model"), "test"], capture_output=True, text=True, timeout=900)
    print(run.stdout[-4000:])
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr[-4000:]
    assert re.search(r"(?m)^(\d+) passed, 0 failed$", run.stdout)
    return MODEL


def model(*arguments):
    return subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True, timeout=300)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_model_unit_tests(built):
    assert built.exists()


@pytest.mark.parametrize("word, steps", [(5.25, 21), (4.25, 17), (4.75, 19)])
def test_spur_offset(built, word, steps):
    run = model("spur", word)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["spur_offset_mhz"] == pytest.approx(1e-6 / (steps * 312.5e-12), rel=1e-5)
    assert found["spur_dbc"] < 0


@pytest.mark.parametrize("arguments", [
    ("spur", "4.5"), ("spur", "5.1"), ("spur", "five"), ("spur",),
    ("loop", "tests/cases/no_such_blocks.txt"), ("cold-start",), ("step", "sideways", "x"), ("frobnicate",),
    ("settle", str(TYPICAL), "--band", "4", "--pump-code", "2", "--preset-code", "16", "--error", "2e-9"),
    ("settle", str(TYPICAL), "--band", "4", "--pump-code", "2", "--preset-code", "16", "--error", "2ns", "--cycles", "5"),
])
def test_bad_input_fails(built, arguments):
    run = model(*arguments)
    print(" ".join(arguments), "->", run.returncode, run.stderr.strip())
    assert run.returncode != 0
    assert "zamfly_model:" in run.stderr


def test_garbled_blocks_fail(built, tmp_path):
    lines = TYPICAL.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines + ["r1 = 15 kohm"]) + "\n")
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line for line in lines if not line.startswith("icp_dn_c2")) + "\n")
    for path in (garbled, missing):
        run = model("settle", path, "--band", "4", "--pump-code", "2", "--preset-code", "16", "--error", "2e-9", "--cycles", "5")
        assert run.returncode != 0, path.name


def nearest_tap(path, band):
    """Preset code whose tap lies nearest the band's 400 MHz point, read from a blocks file."""
    values = figures(path.read_text())
    curve = sorted((int(name.split("_v")[1]) * 1e-3, value) for name, value in values.items() if name.startswith(f"f_b{band}_v"))
    crossing = next(v0 + (v1 - v0) * (400 - f0) / (f1 - f0) for (v0, f0), (v1, f1) in zip(curve, curve[1:]) if f0 <= 400 <= f1)
    return min(range(31), key=lambda code: abs(values[f"ladder_c{code}"] - crossing))


def test_settle_starts_from_the_error(built):
    code = nearest_tap(TYPICAL, 4)
    print(f"settling from preset code {code}")
    run = model("settle", TYPICAL, "--band", "4", "--pump-code", "2", "--preset-code", code, "--error", "2e-9", "--cycles", "200")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    # The reference trails the divider by 2 ns at the first comparison, and the loop pulls it in.
    assert found["phase_error_ps_0"] == pytest.approx(2000, abs=0.01)
    assert abs(found["phase_error_ps_199"]) < 50
    assert abs(found["phase_error_ps_20"]) < abs(found["phase_error_ps_0"])
