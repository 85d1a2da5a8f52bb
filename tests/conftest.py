"""Shared test fixtures"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built_model():
    """Build the C++ model once for every test that runs it, and give its path."""
    print("building the model")
    run = subprocess.run(["make", "-C", str(ROOT / "model"), "model"], capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return ROOT / "build" / "model" / "zamfly_model"
