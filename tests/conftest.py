import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawWrite, Trace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def write_raw():
    """Write a transient raw file from {name: values}; names are kept as given, such as v(en)."""

    def write(path, time, traces):
        raw = RawWrite()
        raw.add_trace(Trace("time", np.asarray(time, dtype=float), whattype="time"))
        for name, values in traces.items():
            kind = "current" if name.lower().startswith("i(") else "voltage"
            raw.add_trace(Trace(name, np.asarray(values, dtype=float), whattype=kind))
        raw.save(path)
        return path

    return write


@pytest.fixture
def edge():
    """An exponential edge from start on; it crosses height/2 at start + tau ln 2."""

    def shape(time, start, tau, height=1.0, rising=True):
        time = np.asarray(time, dtype=float)
        settled = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
        return height * (settled if rising else 1 - settled)

    return shape
