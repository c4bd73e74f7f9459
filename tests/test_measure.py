import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure as m  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "measure.json").read_text())
REFUSALS = json.loads((ROOT / "tests" / "cases" / "measure_refusals.json").read_text())
JUDGE = REFUSALS["judge"]


# WAVEFORMS

def uneven_time(t_end, step, seed=1):
    """Time points from 0 to exactly t_end, as ngspice ends a run, with steps spread evenly
    over 0.5 to 1.5 times `step`."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2.2 * t_end / step)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_end - 0.1 * step], t_end)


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


def clock(t, f, rise, fall, duty=0.5, amp=0.3):
    """Trapezoidal clock between -amp and amp with linear edges. It crosses zero rising at
    every whole period and falling `duty` of a period later."""
    per = 1.0 / f
    x = np.mod(t + rise / 2, per)
    fall_start = duty * per + rise / 2 - fall / 2
    v = np.where(x < rise, -1 + 2 * x / rise, 1.0)
    v = np.where(x >= fall_start, 1 - 2 * (x - fall_start) / fall, v)
    v = np.where(x >= fall_start + fall, -1.0, v)
    return amp * v


def rising_sample(v, t, near):
    """Index of the last sample below zero before the first rising crossing after `near`."""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[:-1] >= near))[0]
    return int(k[0])


# FREQUENCY AND LOCK

@pytest.mark.parametrize("case", CASES["frequency"], ids=lambda c: c["name"])
def test_frequency(case):
    t = uneven_time(200e-9, case["step_ps"] * 1e-12)
    v = square(t, case["f"], case["edge_ps"] * 1e-12)
    edges = m.crossings(t, v)
    ppm = m.lock_ppm(edges, case["target"], 50e-9, 200e-9)
    assert abs(ppm - case["ppm"]) < case["tol_ppm"]

    # signed, from both edge directions, with and without the expected frequency
    tol = case["tol_ppm"] * 1e-6
    fall = m.crossings(t, v, rising=False)
    for e in (edges, fall):
        assert abs(m.mean_frequency(e, 50e-9, 200e-9) / case["f"] - 1) < tol
        assert abs(m.mean_frequency(e, 50e-9, 200e-9, f_expected=case["target"])
                   / case["f"] - 1) < tol


def test_frequency_of_a_short_window():
    t = uneven_time(11e-9, 4e-12)
    f = m.mean_frequency(m.crossings(t, square(t, 3.1e9, 20e-12)), 8e-9 - 3e-9, 8e-9)
    assert abs(f / 3.1e9 - 1) < 1e-6


def test_too_few_edges_raise():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(m.MeasureError):
        m.mean_frequency(m.crossings(t, np.sin(2 * np.pi * 1e9 * t)), 0, 1e-9)


@pytest.mark.parametrize("bad", [np.nan, np.inf], ids=["nan", "inf"])
def test_edge_list_with_a_bad_time_raises(bad):
    t = uneven_time(0.7e-6, 4e-12)
    edges = m.crossings(t, square(t, 3e9, 20e-12))
    edges[len(edges) // 2] = bad
    with pytest.raises(m.MeasureError):
        m.lock_ppm(edges, 3e9, 0.2e-6, 0.7e-6)
    with pytest.raises(m.MeasureError):
        m.mean_frequency(edges, 0.2e-6, 0.7e-6)


def test_edge_list_out_of_order_raises():
    t = uneven_time(0.7e-6, 4e-12)
    edges = m.crossings(t, square(t, 3e9, 20e-12))
    k = len(edges) // 2
    edges[[k, k + 1]] = edges[[k + 1, k]]
    with pytest.raises(m.MeasureError):
        m.mean_frequency(edges, 0.2e-6, 0.7e-6)


def test_crossing_interpolates_exactly():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([-1.0, 1.0, 3.0])
    assert m.crossings(t, v)[0] == pytest.approx(0.5)
    assert m.crossings(t, v, level=2.0)[0] == pytest.approx(2.0)
    assert len(m.crossings(t, v, rising=False)) == 0
    assert m.crossings(t, -v, rising=False)[0] == pytest.approx(0.5)


# DUTY CYCLE

@pytest.mark.parametrize("case", CASES["duty"], ids=lambda c: c["name"])
def test_duty(case):
    t = uneven_time(150e-9, case["step_ps"] * 1e-12)
    v = clock(t, case["f"], case["rise_ps"] * 1e-12, case["fall_ps"] * 1e-12, case["duty"])
    outp, outn = 0.35 + v / 2, 0.35 - v / 2
    d = m.duty_cycle(t, outp, outn, 50e-9, 150e-9)
    assert abs(d - case["duty"]) < case["tol"]
    assert abs(m.duty_cycle(t, outp, outn, 50e-9, 150e-9, f_expected=case["f"])
               - case["duty"]) < case["tol"]

    # outp and outn swapped: the complement
    assert abs(m.duty_cycle(t, outn, outp, 50e-9, 150e-9) - (1 - case["duty"])) < case["tol"]


def test_duty_reads_47_and_53_apart():
    t = uneven_time(150e-9, 3e-12)
    low = clock(t, 3e9, 20e-12, 20e-12, 0.47)
    high = clock(t, 3e9, 20e-12, 20e-12, 0.53)
    d_low = m.duty_cycle(t, low / 2, -low / 2, 50e-9, 150e-9)
    d_high = m.duty_cycle(t, high / 2, -high / 2, 50e-9, 150e-9)
    assert d_high - d_low == pytest.approx(0.06, abs=0.001)


# SPUR AND ITS FLOOR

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


@pytest.mark.parametrize("case", CASES["square_spur"], ids=lambda c: c["name"])
def test_spur_of_a_square_wave(case):
    t = uneven_time(400e-9, case["step_ps"] * 1e-12)
    shift = case["beta"] / (2 * np.pi * case["f0"]) * np.sin(2 * np.pi * case["fref"] * t)
    v = square(t + shift, case["f0"], case["edge_ps"] * 1e-12)
    t_end = t[-1]
    t_start = t_end - 40 / case["fref"]
    dbc = m.spur_dbc(t, v, case["f0"], case["fref"], t_start, t_end)
    assert abs(dbc - case["dbc"]) < case["tol_db"]
    assert m.spur_floor_dbc(t, v, case["f0"], case["fref"], t_start, t_end) < dbc - 20


@pytest.mark.parametrize("case", CASES["spur_floor"], ids=lambda c: c["name"])
def test_spur_floor_is_what_a_clean_record_reads(case):
    """Clean records on differently seeded grids: their readings scatter about the floor, with
    the same power mean, and none lies margin_db above it."""
    readings, floors = [], []
    for seed in range(1, case["seeds"] + 1):
        t = uneven_time(400e-9, case["step_ps"] * 1e-12, seed)
        if case["shape"] == "square":
            v = square(t, 3e9, case["edge_ps"] * 1e-12)
        else:
            v = 0.15 * np.tanh(3 * np.sin(2 * np.pi * 3e9 * t))
        t_start = t[-1] - 320e-9
        readings.append(m.spur_dbc(t, v, 3e9, 125e6, t_start, t[-1]))
        floors.append(m.spur_floor_dbc(t, v, 3e9, 125e6, t_start, t[-1]))
    readings, floors = np.array(readings), np.array(floors)

    def power_mean(dbc):
        return 10 * np.log10(np.mean(10 ** (dbc / 10)))

    assert abs(power_mean(readings) - power_mean(floors)) < case["tol_db"]
    assert np.all(readings < floors + case["margin_db"])


@pytest.mark.parametrize("case", CASES["spur_floor_wander"], ids=lambda c: c["name"])
def test_spur_floor_ignores_slow_phase_wander(case):
    t = uneven_time(400e-9, case["step_ps"] * 1e-12)
    shift = case["wander_ps"] * 1e-12 * np.sin(2 * np.pi * case["wander_hz"] * t)
    floors = [m.spur_floor_dbc(t, square(t + s, 3e9, case["edge_ps"] * 1e-12), 3e9, 125e6,
                               t[-1] - 320e-9, t[-1]) for s in (0 * shift, shift)]
    assert abs(floors[1] - floors[0]) < case["tol_db"]


def test_spur_floor_follows_the_grid():
    floors = []
    for step in (2e-12, 8e-12):
        t = uneven_time(400e-9, step)
        v = square(t, 3e9, 20e-12)
        floors.append(m.spur_floor_dbc(t, v, 3e9, 125e6, t[-1] - 320e-9, t[-1]))
    assert floors[1] > floors[0] + 10


def test_spur_needs_forty_periods():
    t = uneven_time(100e-9, 2.0e-12)
    v = np.cos(2 * np.pi * 3e9 * t)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, v, 3e9, 125e6, 0.0, 100e-9)


# SUPPLY AND CONTROL NODES

@pytest.mark.parametrize("case", CASES["power"], ids=lambda c: c["name"])
def test_power(case):
    t = uneven_time(100e-9, 5e-12)
    i = np.full_like(t, case["i_dc"])
    if case["i_pulse"]:
        i = i + case["i_pulse"] * (((t * 125e6) % 1.0) < case["duty"])
    p = m.mean_power(t, i, case["vdd"], 0.0, 96e-9) * 1e3
    assert abs(p - case["mw"]) < case["tol_mw"]


@pytest.mark.parametrize("case", CASES["ripple"], ids=lambda c: c["name"])
def test_ripple(case):
    t = uneven_time(400e-9, 4e-12)
    v = 0.35 + case["pp_mv"] * 1e-3 / 2 * np.sin(2 * np.pi * 125e6 * t)
    pp = m.ripple_pp(t, v, t[-1] - 320e-9, t[-1]) * 1e3
    assert abs(pp - case["pp_mv"]) < case["tol_mv"]


@pytest.mark.parametrize("case", CASES["swing"], ids=lambda c: c["name"])
def test_in_cycle_swing(case):
    """A slow drift of drift_mv a period with one flat-topped bump from 3 to 5 ns of each
    8 ns period: the bump's height plus 5/8 of a period's drift."""
    period = 8e-9
    bumps = np.array(case["bumps_mv"]) * 1e-3
    t = uneven_time(len(bumps) * period, 4e-12)
    k = np.minimum((t // period).astype(int), len(bumps) - 1)
    x = t - k * period
    shape = np.clip(np.minimum(x - 2.5e-9, 5.5e-9 - x) / 0.5e-9, 0.0, 1.0)
    v = 0.35 + case["drift_mv"] * 1e-3 * t / period + bumps[k] * shape
    swing = m.in_cycle_swing(t, v, period, 0.0, len(bumps) * period) * 1e3
    assert abs(swing - case["swing_mv"]) < case["tol_mv"]


# READERS

def test_read_table_drops_repeated_time(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    w = m.read_table(path)
    assert list(w["time"]) == [0.0, 1e-12, 2e-12]
    assert list(w["v(a)"]) == [0.1, 0.3, 0.4]


@pytest.mark.parametrize("body", ["0 0.1\n1e-12 nan\n2e-12 0.4\n",
                                  "0 0.1\n1e-12 inf\n2e-12 0.4\n",
                                  "0 0.1\n2e-12 0.2\n1e-12 0.4\n"],
                         ids=["nan", "inf", "time_back"])
def test_readers_refuse(tmp_path, body):
    table = tmp_path / "table.dat"
    table.write_text("time v(a)\n" + body)
    with pytest.raises(m.MeasureError):
        m.read_table(table)
    pairs = tmp_path / "pairs.dat"
    pairs.write_text(body)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(pairs)


# REFUSALS

def garbled(rec):
    """The judge's clock with the record's fault. Returns (t, v, end of the judged windows)."""
    f = JUDGE["f_target"]
    t = uneven_time(JUDGE["t_stop"], 4e-12)
    v = clock(t, f, 20e-12, 20e-12)
    fault = rec["fault"]
    if fault == "stuck":
        v = np.where(t >= rec["from"], 0.3, v)
    elif fault == "stop":
        keep = t < rec["at"]
        t, v = t[keep], v[keep]
    elif fault == "stuck_before":
        v = np.where(t < rec["to"], -0.3, v)
    elif fault == "stuck_between":
        v = np.where((t >= rec["from"]) & (t < rec["to"]), 0.3, v)
    elif fault == "nan_value":
        v[rising_sample(v, t, rec["near"]) + 1] = np.nan
    elif fault == "inf_value":
        v[rising_sample(v, t, rec["near"])] = np.inf
    elif fault == "nan_time":
        t[rising_sample(v, t, rec["near"])] = np.nan
    elif fault == "values_short":
        v = v[:-1]
    elif fault == "time_short":
        t = t[:-1]
    elif fault == "swap_time":
        k = rising_sample(v, t, rec["near"])
        t[[k, k + 1]] = t[[k + 1, k]]
    elif fault == "chatter":
        # the sample after the crossing dips below zero again: two extra crossings
        v[rising_sample(v, t, rec["near"]) + 2] = -0.05
    elif fault == "rate":
        v = clock(t, f * rec["factor"], 20e-12, 20e-12)
    elif fault == "flat":
        v = np.full_like(t, 0.3)
    elif fault == "noise":
        v = np.random.default_rng(rec["seed"]).normal(0.0, rec["rms"], len(t))
    elif fault == "glitch":
        v = v * rec["carrier"] / 0.3
        v[rising_sample(v, t, rec["near"])] = rec["glitch"]
    elif fault != "none":
        raise ValueError(f"unknown fault {fault}")
    t_end = JUDGE["t_stop"] if rec["end"] == "run" else t[-1]
    return t, v, t_end


def measure_call(name, t, v, t_end):
    """One measurement as a bench calls it, on the judged windows ending at t_end."""
    f, f_ref = JUDGE["f_target"], JUDGE["f_ref"]
    lock = t_end - JUDGE["lock_window"]
    spur = t_end - JUDGE["spur_periods"] / f_ref
    power = t_end - JUDGE["power_periods"] / f_ref
    calls = {
        "crossings": lambda: m.crossings(t, v),
        "lock_ppm": lambda: m.lock_ppm(m.crossings(t, v), f, lock, t_end),
        "mean_frequency": lambda: m.mean_frequency(m.crossings(t, v), lock, t_end),
        "mean_frequency_expected": lambda: m.mean_frequency(m.crossings(t, v), lock, t_end,
                                                            f_expected=f),
        "spur_dbc": lambda: m.spur_dbc(t, v, f, f_ref, spur, t_end),
        "spur_floor_dbc": lambda: m.spur_floor_dbc(t, v, f, f_ref, spur, t_end),
        "duty_cycle": lambda: m.duty_cycle(t, v / 2, -v / 2, lock, t_end),
        "duty_cycle_expected": lambda: m.duty_cycle(t, v / 2, -v / 2, lock, t_end,
                                                    f_expected=f),
        "mean_power": lambda: m.mean_power(t, v * 1e-3, 0.7, power, t_end),
        "ripple_pp": lambda: m.ripple_pp(t, v, spur, t_end),
        "in_cycle_swing": lambda: m.in_cycle_swing(t, v, 1 / f_ref, spur, t_end),
    }
    return calls[name]()


CALLS = ["crossings", "lock_ppm", "mean_frequency", "mean_frequency_expected", "spur_dbc",
         "spur_floor_dbc", "duty_cycle", "duty_cycle_expected", "mean_power",
         "ripple_pp", "in_cycle_swing"]


@pytest.mark.parametrize("name", CALLS)
def test_clean_record_passes_every_call(name):
    t, v, t_end = garbled({"fault": "none", "end": "run"})
    measure_call(name, t, v, t_end)


@pytest.mark.parametrize("rec,name", [(r, c) for r in REFUSALS["records"] for c in r["calls"]],
                         ids=[f"{r['name']}-{c}" for r in REFUSALS["records"]
                              for c in r["calls"]])
def test_refusal(rec, name):
    t, v, t_end = garbled(rec)
    with pytest.raises(m.MeasureError):
        measure_call(name, t, v, t_end)
