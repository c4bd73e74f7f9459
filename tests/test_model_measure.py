"""Known-answer tests of the model's measurements (model/measure.py, model/noise.py).

The cases and their answers are in tests/cases/model_measure.json; the inputs are built here
from the case parameters."""
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.noise import charge_psd  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "model_measure.json").read_text())
F_REF = 125e6


def second_order(f, fn, zeta):
    s = 2j * np.pi * f
    wn = 2 * np.pi * fn
    return wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


# BANDWIDTH AND PEAKING

@pytest.mark.parametrize("case", CASES["bandwidth"], ids=lambda c: c["name"])
def test_bandwidth(case):
    f = np.logspace(4, 8, 2000)
    bw, peak = measure.bandwidth_peaking(f, second_order(f, case["fn"], case["zeta"]))
    assert abs(bw / case["bw"] - 1) < case["tol_rel"]
    assert abs(peak - case["peak_db"]) < case["tol_db"]


def test_peaking_is_the_highest_of_two_peaks_in_either_order():
    f = np.logspace(4, 8, 2000)
    low = second_order(f, 1e6, 0.3) * 0 + 1
    bump_a = 1 + 0.5 * np.exp(-np.log(f / 2e5) ** 2)
    bump_b = 1 + 0.2 * np.exp(-np.log(f / 1e6) ** 2)
    roll = second_order(f, 5e6, 0.9) * low
    _, peak_ab = measure.bandwidth_peaking(f, roll * bump_a * (1 + 0 * bump_b))
    _, peak_ba = measure.bandwidth_peaking(f, roll * bump_b)
    assert peak_ab > peak_ba
    assert abs(peak_ab - 20 * np.log10(1.5)) < 0.1


@pytest.mark.parametrize("garble", ["nan", "unequal", "flat", "descending"])
def test_bandwidth_refuses(garble):
    f = np.logspace(4, 8, 200)
    h = second_order(f, 5e6, 0.7)
    if garble == "nan":
        h[50] = np.nan
    elif garble == "unequal":
        h = h[:-1]
    elif garble == "flat":
        h = np.ones_like(f)
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        measure.bandwidth_peaking(f, h)


# JITTER

@pytest.mark.parametrize("case", CASES["jitter"], ids=lambda c: c["name"])
def test_jitter(case):
    f = np.logspace(3, 9, 121)
    l_dbc = case["l_1mhz"] + case["slope"] * np.log10(f / 1e6)
    ps = measure.jitter_rms(f, l_dbc, case["f0"]) * 1e12
    assert abs(ps - case["ps"]) < case["tol_ps"]


@pytest.mark.parametrize("garble", ["short", "nan", "unequal"])
def test_jitter_refuses(garble):
    f = np.logspace(3, 9, 121)
    l_dbc = -100 - 20 * np.log10(f / 1e6)
    if garble == "short":
        f, l_dbc = f[:90], l_dbc[:90]
    elif garble == "nan":
        l_dbc[40] = np.nan
    else:
        l_dbc = l_dbc[:-3]
    with pytest.raises(MeasureError):
        measure.jitter_rms(f, l_dbc, 3e9)


def test_charge_psd_of_white_charge_is_flat_with_images():
    rng = np.random.default_rng(3)
    sigma = 1e-15
    q = rng.normal(0, sigma, 65536)
    f = np.array([1e6, 30e6, 100e6, 220e6])
    psd = charge_psd(q, F_REF, f)
    assert np.allclose(psd, sigma ** 2 / F_REF, rtol=0.15)


# SPREAD

def triangle_phase(t, case, f_nominal):
    period = 1.0 / case["f_tri"]
    x = (t / period) % 1.0
    tri = np.where(x < 0.5, 2 * x, 2 - 2 * x)
    ppm = -(case["top_ppm"] + (case["bottom_ppm"] - case["top_ppm"]) * tri)
    freq = f_nominal * (1 + ppm * 1e-6)
    dt = t[1] - t[0]
    return np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * dt)])


@pytest.mark.parametrize("case", CASES["spread"], ids=lambda c: c["name"])
@pytest.mark.parametrize("reverse", [False, True])
def test_spread_deviation(case, reverse):
    f_nominal = 3.0e9
    t = np.arange(int(2.5 * F_REF / case["f_tri"])) / F_REF
    phase = triangle_phase(t, case, f_nominal)
    if reverse:
        phase = -phase[::-1] + phase[-1]
    least, most = measure.spread_deviation(t, phase, f_nominal, 0.5e-6, span=2 / case["f_tri"])
    assert abs(least - case["least"]) < case["tol_ppm"]
    assert abs(most - case["most"]) < case["tol_ppm"]


def test_spread_refuses_short_record():
    case = CASES["spread"][0]
    t = np.arange(int(1.5 * F_REF / case["f_tri"])) / F_REF
    phase = triangle_phase(t, case, 3e9)
    with pytest.raises(MeasureError):
        measure.spread_deviation(t, phase, 3e9, 0.5e-6, span=2 / case["f_tri"])


@pytest.mark.parametrize("case", CASES["peak_reduction"], ids=lambda c: c["name"])
def test_peak_reduction(case):
    n = int(case["tones"] * case["dwell"] * F_REF)
    t = np.arange(n) / F_REF
    f_center = 3e9
    tone = np.minimum((t // case["dwell"]).astype(int), case["tones"] - 1)
    offset = (tone - (case["tones"] - 1) / 2) * case["spacing"]
    hopped = np.concatenate([[0.0], np.cumsum((f_center + offset[:-1]) / F_REF)])
    plain = f_center * t
    db = measure.peak_reduction(t, hopped, plain, f_center, 100e3)
    assert abs(db - case["db"]) < case["tol_db"]
    assert measure.peak_reduction(t, plain, hopped, f_center, 100e3) < -case["db"] + 1


def test_rbw_refuses_uneven_times():
    t = np.sort(np.random.default_rng(1).random(4096)) * 1e-4
    with pytest.raises(MeasureError):
        measure.rbw_peak_db(t, 3e9 * t, 3e9, 100e3)


# SETTLING

@pytest.mark.parametrize("case", CASES["settle"], ids=lambda c: c["name"])
def test_settle_time(case):
    target = 3e9
    t = np.arange(2000) / F_REF
    freq_phase = target * (t - case["start"] * case["tau"] * np.expm1(-t / case["tau"]))
    settled = measure.settle_time(t, freq_phase, target, 32, 100.0, hold=2e-6)
    assert abs(settled - case["t_settle"]) <= case["tol"]


def test_settle_refuses_record_ending_unsettled():
    t = np.arange(700) / F_REF
    phase = 3e9 * 1.001 * t
    with pytest.raises(MeasureError):
        measure.settle_time(t, phase, 3e9, 32, 100.0, hold=2e-6)


def test_settle_refuses_nan():
    t = np.arange(2000) / F_REF
    phase = 3e9 * t
    phase[500] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(t, phase, 3e9, 32, 100.0)


# PHASE STEP

@pytest.mark.parametrize("case", CASES["step"], ids=lambda c: c["name"])
def test_step_response(case):
    n = np.arange(400)
    land = 100
    e = np.full(n.size, case["before_ps"])
    k = n[land:] - land
    e[land:] += case["step_ps"] * np.exp(-k / case["tau_cycles"])
    t = n / F_REF
    peak, settle = measure.step_response(t, e * 1e-12, t[land])
    assert abs(peak * 1e12 - case["peak_ps"]) < 1e-6
    assert abs(settle * F_REF - np.ceil(case["settle_cycles"])) < 1e-6


def test_step_refuses_unsettled_record():
    t = np.arange(200) / F_REF
    e = np.where(t > t[100], -100e-12 * np.exp(-(t - t[100]) * F_REF / 400), 0.0)
    with pytest.raises(MeasureError):
        measure.step_response(t, e, t[100])


def test_step_refuses_a_record_that_ends_off_its_start():
    t = np.arange(300) / F_REF
    e = np.where(t > t[100], 8e-12 - 100e-12 * np.exp(-(t - t[100]) * F_REF / 5), 0.0)
    with pytest.raises(MeasureError):
        measure.step_response(t, e, t[100])
