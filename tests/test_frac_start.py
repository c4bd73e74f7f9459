import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib"))
import closedloop  # noqa: E402
from bench import BenchError  # noqa: E402

VDD = 0.7
T = 8e-9


def record(first_change):
    """fb pulses one per period from 4 ns; the modulus leaves 24 after fb edge first_change."""
    t = np.arange(0, 14 * T, 5e-12)
    edges = 4e-9 + T * np.arange(14)
    fb = np.zeros_like(t)
    for e in edges:
        fb[(t >= e) & (t < e + 0.3e-9)] = VDD
    nmod = np.full_like(t, 24.0)
    if first_change is not None:
        nmod[t > edges[first_change] + 1e-12] = 25.0
    return {"time": t, "v(fb)": fb, "v(nmod)": nmod}


CORNER = types.SimpleNamespace(vdd=VDD)


def test_start_with_six_reset_divisions_passes():
    closedloop.reset_divisions(CORNER, record(closedloop.RESET_DIVISIONS), "run")


def test_modulus_leaving_early_raises():
    with pytest.raises(BenchError):
        closedloop.reset_divisions(CORNER, record(closedloop.RESET_DIVISIONS - 2), "run")


def test_modulus_never_leaving_raises():
    with pytest.raises(BenchError):
        closedloop.reset_divisions(CORNER, record(None), "run")


def test_too_few_edges_raise():
    w = record(closedloop.RESET_DIVISIONS)
    w["v(fb)"] = np.zeros_like(w["time"])
    with pytest.raises(Exception):
        closedloop.reset_divisions(CORNER, w, "run")
