# ------------------------------------------------------------------------------
# conftest.py    shared fixtures of the measurement tests
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, time, *columns):
    """A file in ngspice's wrdata layout: a time column before every vector."""
    with open(path, "w") as handle:
        for index, when in enumerate(time):
            handle.write(" ".join(f"{when:.9e} {column[index]:.9e}" for column in columns) + "\n")


def logic_wave(time, edges, vdd=1.2, start=0):
    """A logic level that toggles at each edge time, with 100 ps ramps."""
    wave = np.full_like(time, float(start) * vdd)
    level = start
    for edge in edges:
        level = 1 - level
        ramp = np.clip((time - edge) / 100e-12 + 0.5, 0, 1)
        wave = wave + (ramp if level else -ramp) * vdd
    return wave


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path
