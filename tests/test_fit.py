import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import fit  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "fit.json").read_text())
PS = 1e-12


def number(x):
    return float("nan") if x == "nan" else x


# SAMPLER THRESHOLD

@pytest.mark.parametrize("case", CASES["sampler"], ids=lambda c: c["name"])
def test_sampler_threshold(case):
    mid, step = fit.decision_threshold([o * PS for o in case["offsets_ps"]], case["early"])
    assert mid == pytest.approx(case["threshold_ps"] * PS, abs=1e-18)
    assert step == pytest.approx(case["step_ps"] * PS, abs=1e-18)


@pytest.mark.parametrize("case", CASES["sampler_garbled"], ids=lambda c: c["name"])
def test_sampler_garbled(case):
    with pytest.raises(fit.FitError):
        fit.decision_threshold([number(o) * PS for o in case["offsets_ps"]], case["early"])


# IMPULSE SENSITIVITY FROM KICKS

def kicked_ring(case):
    """Rising edges of a ring whose period drifts linearly in time, kicked at spread phases;
    each kick delays every later edge by isf_mean + isf_sine sin(2 pi phase)."""
    period, drift = case["period_ps"] * PS, case["drift_ps_per_ps"]
    count = case["kicks"] * case["spacing"] + 20
    edges, t = [], 1e-9
    for _ in range(count):
        edges.append(t)
        t += period * (1 + drift * t / PS)
    edges = np.array(edges)
    kicks, truth = [], []
    for j in range(case["kicks"]):
        n = 6 + j * case["spacing"]
        phase = (j + 0.5) / case["kicks"]
        at = edges[n] + phase * (edges[n + 1] - edges[n])
        delay = (case["isf_mean_ps"] + case["isf_sine_ps"] * math.sin(2 * math.pi * phase)) * PS
        edges[n + 1:] += delay
        kicks.append(at)
        truth.append((phase, delay))
    return edges, np.array(kicks), truth


@pytest.mark.parametrize("case", CASES["kicks"], ids=lambda c: c["name"])
def test_kick_response(case):
    edges, kicks, truth = kicked_ring(case)
    phases, delays, periods = fit.kick_response(edges, kicks)
    tol = case["tolerance_ps"] * PS
    for (phase, delay), p, d in zip(truth, phases, delays):
        assert p == pytest.approx(phase, abs=2e-3)
        assert d == pytest.approx(delay, abs=tol)
    assert np.all(periods > 0)


def test_kick_response_garbled():
    case = CASES["kicks"][0]
    edges, kicks, _ = kicked_ring(case)
    with pytest.raises(fit.FitError):
        fit.kick_response(edges[::-1], kicks)
    with pytest.raises(fit.FitError):
        fit.kick_response(edges, kicks[::-1])
    with pytest.raises(fit.FitError):
        fit.kick_response(edges[:40], kicks)          # kicks past the end of the record
    with pytest.raises(fit.FitError):
        fit.kick_response(edges, kicks[0] + np.array([0, 1e-12]))   # two kicks in one period


# RING PHASE NOISE FROM ISF AND NODE NOISE

@pytest.mark.parametrize("case", CASES["phase_noise"], ids=lambda c: c["name"])
def test_ring_phase_noise(case):
    offsets = np.array(case["offsets"] + [1e9])
    isf_phase = np.arange(48) / 48
    isf = case["isf_mean"] + case["isf_sine"] * np.sin(2 * np.pi * isf_phase)
    bias_phase = np.arange(24) / 24
    spectrum = case["white"] * (1 + case["flicker_corner"] / offsets)
    in2 = np.tile(spectrum, (bias_phase.size, 1))
    got = fit.ring_phase_noise(case["f0"], offsets, isf_phase, isf, bias_phase, in2,
                               nodes=case["nodes"])
    # the white floor is read at the highest offset, where the flicker is 1 % or less here
    assert got[:-1] == pytest.approx(case["l_dbc"], abs=0.05)


def test_ring_phase_noise_garbled():
    offsets = np.logspace(3, 9, 7)
    phase = np.arange(8) / 8
    good = np.full((8, 7), 1e-22)
    with pytest.raises(fit.FitError):
        fit.ring_phase_noise(3e9, offsets, phase, np.ones(8), phase, good[:, :5])
    with pytest.raises(fit.FitError):
        fit.ring_phase_noise(3e9, offsets, phase, np.ones(8), phase, -good)
    bad = good.copy()
    bad[3, 2] = np.nan
    with pytest.raises(fit.FitError):
        fit.ring_phase_noise(3e9, offsets, phase, np.ones(8), phase, bad)
    with pytest.raises(fit.FitError):
        fit.ring_phase_noise(0.0, offsets, phase, np.ones(8), phase, good)


# LOOP FILTER VALUES

def test_filter_values():
    case = CASES["filter"]
    got = fit.filter_values(case["netlist"], case["rfac"], case["cfac"])
    for key, value in case["values"].items():
        assert got[key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("case", CASES["filter_garbled"], ids=lambda c: c["name"])
def test_filter_garbled(case):
    with pytest.raises(fit.FitError):
        fit.filter_values(case["netlist"], 1.0, 1.0)


# PUMP CHARGE GAIN FROM SHORT COMPARISONS

@pytest.mark.parametrize("case", CASES["pump_gain"], ids=lambda c: c["name"])
def test_charge_gain(case):
    up, dn, q0, residual = fit.charge_gain([o * PS for o in case["offsets_ps"]],
                                           [q * 1e-15 for q in case["charges_fc"]])
    assert up == pytest.approx(case["gain_up_fc_ps"] * 1e-3, rel=1e-6)
    assert dn == pytest.approx(case["gain_dn_fc_ps"] * 1e-3, rel=1e-6)
    assert q0 == pytest.approx(case["q0_fc"] * 1e-15, abs=1e-21)
    assert residual < 1e-20


@pytest.mark.parametrize("case", CASES["pump_gain_garbled"], ids=lambda c: c["name"])
def test_charge_gain_garbled(case):
    with pytest.raises(fit.FitError):
        fit.charge_gain([number(o) * PS for o in case["offsets_ps"]],
                        [number(q) * 1e-15 for q in case["charges_fc"]])


def pulse_record(edges, widths, amplitude, leak, step=0.1e-12):
    """Current record of rectangular pulses starting at each edge on a constant leak."""
    t = np.arange(0.0, edges[-1] + 6e-9, step)
    i = np.full(t.size, leak)
    for edge, width in zip(edges, widths):
        i[(t >= edge) & (t < edge + width)] += amplitude
    return t, i


def test_cycle_charges():
    edges = [3e-9, 11e-9, 19e-9]
    widths = [50e-12, 80e-12, 20e-12]
    t, i = pulse_record(edges, widths, -60e-6, 2e-9)
    got = fit.cycle_charges(t, i, edges)
    assert got == pytest.approx([-60e-6 * w for w in widths], abs=1e-17)


def test_cycle_charges_garbled():
    edges = [3e-9, 11e-9]
    t, i = pulse_record(edges, [50e-12, 50e-12], -60e-6, 0.0)
    with pytest.raises(fit.FitError):
        fit.cycle_charges(t, i, [1.5e-9])             # no quiet span before the window
    with pytest.raises(fit.FitError):
        fit.cycle_charges(t, i, [edges[-1] + 3e-9])   # window past the end of the record
    with pytest.raises(fit.FitError):
        fit.cycle_charges(t[::-1], i, edges)
    with pytest.raises(fit.FitError):
        fit.cycle_charges(t, i[:-1], edges)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.cycle_charges(t, bad, edges)


# LOCAL SLOPE POINTS

def test_local_vtunes():
    assert fit.local_vtunes(0.31, 0.15, 0.5) == pytest.approx([0.295, 0.325])
    assert fit.local_vtunes(0.16, 0.15, 0.5) == pytest.approx([0.155, 0.175])
    assert fit.local_vtunes(0.49, 0.15, 0.5) == pytest.approx([0.475, 0.495])


def with_spans(*spans):
    """The example tt record with local spans on band 10 at the window curve's frequencies."""
    sys.path.insert(0, str(ROOT))
    from model.params import load_params
    record = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    params = load_params(record)
    record["ring_local"] = [{"band": 10, "vtune": list(s), "f": [params.band_freq(10, v)
                                                                 for v in s]} for s in spans]
    return record


def test_uncovered_overlapping_spans():
    # the ss_cold run with wire loads x2: rounds 1 and 2 measured band 4 around 0.2319 and
    # 0.2530 V, and its lock points then fell at 0.2541 (ratio 24) and 0.2463 V (ratio 24.1)
    first, second = (0.21694, 0.24694), (0.23796, 0.26796)
    points = {24.0: (10, 0.25411), 24.1: (10, 0.24632), 20.0: (14, 0.29)}
    assert fit.uncovered(with_spans(first), points) == [(10, 0.25411), (14, 0.29)]
    assert fit.uncovered(with_spans(first, second), points) == [(14, 0.29)]
    assert fit.uncovered(with_spans(second, first), points) == [(14, 0.29)]
    # a lock point within LOCAL_MARGIN of the end of every span that holds it is measured again
    assert fit.uncovered(with_spans(first, second), {24.0: (10, 0.2665)}) == [(10, 0.2665)]
    assert fit.uncovered(with_spans(first, second), {24.0: (10, 0.2185)}) == [(10, 0.2185)]


@pytest.mark.parametrize("point", [(40, 0.25), (10, float("nan"))])
def test_uncovered_garbled(point):
    from model.params import ParamsError
    with pytest.raises(ParamsError):
        fit.uncovered(with_spans((0.21694, 0.24694)), {24.0: point})
