"""Known-answer tests of the waveform measurements (benches/lib/measure.py).

The cases and their answers are in tests/cases/measure.json; the waveforms are built here from
the case parameters, sampled on uneven time steps as ngspice writes them."""
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "measure.json").read_text())


def uneven_time(t_end, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2.2 * t_end / step)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


def square(t, f, edge):
    """Trapezoidal square wave between -0.3 and 0.3 with linear edges of `edge` seconds."""
    ph = (t * f) % 1.0
    per = 1.0 / f
    x = ph * per
    v = np.where(x < per / 2, 1.0, -1.0)
    rise = x < edge
    v = np.where(rise, -1 + 2 * x / edge, v)
    fall = (x >= per / 2) & (x < per / 2 + edge)
    v = np.where(fall, 1 - 2 * (x - per / 2) / edge, v)
    return 0.3 * v


@pytest.mark.parametrize("case", CASES["frequency"], ids=lambda c: c["name"])
def test_frequency(case):
    t = uneven_time(200e-9, case["step_ps"] * 1e-12)
    v = square(t, case["f"], case["edge_ps"] * 1e-12)
    edges = m.crossings(t, v)
    ppm = m.lock_ppm(edges, case["target"], 50e-9, 200e-9)
    assert abs(ppm - case["ppm"]) < case["tol_ppm"]


@pytest.mark.parametrize("case", CASES["spur"], ids=lambda c: c["name"])
def test_spur(case):
    t = uneven_time(400e-9, 2.0e-12)
    wr = 2 * np.pi * case["fref"]
    v = (1 + case["am"] * np.cos(wr * t)) * np.cos(2 * np.pi * case["f0"] * t
                                                    + case["beta"] * np.sin(wr * t))
    t_end = t[-1]
    t_start = t_end - 40 / case["fref"]
    dbc = m.spur_dbc(t, v, case["f0"], case["fref"], t_start, t_end)
    assert abs(dbc - case["dbc"]) < case["tol_db"]


def test_spur_needs_forty_periods():
    t = uneven_time(100e-9, 2.0e-12)
    v = np.cos(2 * np.pi * 3e9 * t)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, v, 3e9, 125e6, 0.0, 100e-9)


def test_too_few_edges_raise():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(m.MeasureError):
        m.mean_frequency(m.crossings(t, np.sin(2 * np.pi * 1e9 * t)), 0, 1e-9)


@pytest.mark.parametrize("case", CASES["power"], ids=lambda c: c["name"])
def test_power(case):
    t = uneven_time(100e-9, 5e-12)
    i = np.full_like(t, case["i_dc"])
    if case["i_pulse"]:
        i = i + case["i_pulse"] * (((t * 125e6) % 1.0) < case["duty"])
    p = m.mean_power(t, i, case["vdd"], 0.0, 96e-9) * 1e3
    assert abs(p - case["mw"]) < case["tol_mw"]


def test_crossing_interpolates_exactly():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([-1.0, 1.0, 3.0])
    assert m.crossings(t, v)[0] == pytest.approx(0.5)
    assert m.crossings(t, v, level=2.0)[0] == pytest.approx(2.0)
