"""The CDAC's measured charge table: loader refusals, interpolation, INL and the bow left in
node A."""
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import fit  # noqa: E402
from model.noise import cdac_bow, charge_jitter  # noqa: E402
from model.params import ParamsError, load_params, straight_cdac  # noqa: E402

RECORD = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
CASES = json.loads((ROOT / "tests" / "cases" / "cdac_table.json").read_text())
CODES = RECORD["cdac_codes"]
FC = 1e-15


def with_table(charge, word=16):
    record = json.loads(json.dumps(RECORD))
    record["cdac_table"] = [charge(c) for c in CODES]
    record["cdac_table_word"] = word
    return load_params(record)


def line(c):
    return (c - 32) * 1.5 * FC


# LOADER

@pytest.mark.parametrize("case", CASES["garbled"], ids=lambda c: c["name"])
def test_garbled_table_refused(case):
    record = json.loads(json.dumps(RECORD))
    if "drop" in case:
        del record[case["drop"]]
    for key, value in case.get("set", {}).items():
        record[key] = float("nan") if value == "nan" else value
    if "set" in case and "nan" in case["set"].get("cdac_table", []):
        record["cdac_table"] = [float("nan") if v == "nan" else v for v in record["cdac_table"]]
    with pytest.raises(ParamsError):
        load_params(record)


# INTERPOLATION

def test_interpolation_between_codes():
    p = with_table(lambda c: line(c) + (2 * FC if c == 8 else 0.0))
    assert p.cdac_charge(8, 16) == pytest.approx(line(8) + 2 * FC, rel=1e-12)
    assert p.cdac_charge(4, 16) == pytest.approx(line(4) + 1 * FC, rel=1e-12)
    assert p.cdac_charge(12, 16) == pytest.approx(line(12) + 1 * FC, rel=1e-12)
    assert p.cdac_charge(20, 16) == pytest.approx(line(20), rel=1e-12)


def test_gain_word_scales_from_the_table_word():
    # example gain curve: x0.5 at word 0, x1 at 16, x2 at 63
    p = with_table(line, word=63)
    assert p.cdac_charge(63, 63) == pytest.approx(line(63), rel=1e-12)
    assert p.cdac_charge(63, 16) == pytest.approx(line(63) / 2, rel=1e-12)
    assert p.cdac_charge(0, 0) == pytest.approx(line(0) / 4, rel=1e-12)


# INL

def test_inl_of_a_parabola():
    # bow k c (63 - c) over the end-point line; largest at codes 31 and 32 (992 k)
    k = 0.004 * 1.5 * FC
    p = with_table(lambda c: line(c) + k * c * (63 - c))
    assert p.cdac_inl_lsb() == pytest.approx(0.004 * 992, rel=1e-9)


def test_inl_of_a_dip_below_the_line():
    p = with_table(lambda c: line(c) - (3 * FC if c == 40 else 0.0))
    assert p.cdac_inl_lsb() == pytest.approx(2.0, rel=1e-9)


def test_straight_table_has_no_inl_and_keeps_code_32():
    bowed = with_table(lambda c: line(c) + 0.01 * FC * c * (63 - c))
    straight = load_params(straight_cdac(bowed))
    assert straight.cdac_inl_lsb() == pytest.approx(0.0, abs=1e-9)
    assert straight.cdac_charge(32, 16) == pytest.approx(bowed.cdac_charge(32, 16), rel=1e-12)
    assert straight.cdac_end_points()[1] == pytest.approx(bowed.cdac_end_points()[1], rel=1e-12)


# BOW IN NODE A

def test_bow_of_one_raised_code():
    # codes 24, 32, 40 equally often: the line takes out the mean of (0, d, 0), no slope
    d = 3 * FC
    p = with_table(lambda c: line(c) + (d if c == 32 else 0.0))
    pulses = [(c, 16) for c in (24, 32, 40)] * 100
    bow = cdac_bow(p, pulses)
    assert bow[:3] == pytest.approx([-d / 3, 2 * d / 3, -d / 3], rel=1e-9)


def test_bow_scales_with_the_pulse_gain():
    d = 3 * FC
    p = with_table(lambda c: line(c) + (d if c == 32 else 0.0))
    pulses = [(c, 16) for c in (24, 32, 40)] * 50 + [(c, 63) for c in (24, 32, 40)] * 50
    bow = cdac_bow(p, pulses)
    assert bow[1] == pytest.approx(2 * d / 3, rel=1e-9)
    assert bow[-2] == pytest.approx(2 * 2 * d / 3, rel=1e-9)


def test_straight_table_leaves_no_bow():
    p = with_table(line)
    rng = np.random.default_rng(3)
    pulses = np.column_stack([rng.integers(0, 64, 4096), rng.integers(10, 30, 4096)])
    assert np.max(np.abs(cdac_bow(p, pulses))) < 1e-9 * FC


@pytest.mark.parametrize("pulses", [[], [(32, 16)] * 4, [(32, 16)] * 100, [[32, 16, 1]] * 100])
def test_bow_refuses_too_few_or_one_code(pulses):
    with pytest.raises(Exception):
        cdac_bow(with_table(line), pulses)


def test_charge_jitter_is_linear_in_the_charge():
    p = with_table(line)
    rng = np.random.default_rng(5)
    q = rng.normal(0, 0.3 * FC, 8192)
    one = charge_jitter(p, 10, 0.307, 3.0125e9, q)
    two = charge_jitter(p, 10, 0.307, 3.0125e9, 2 * q)
    assert one > 0
    assert two == pytest.approx(2 * one, rel=1e-9)
    with pytest.raises(Exception):
        charge_jitter(p, 10, 0.307, 3.0125e9, np.full(8192, np.nan))


# FIT: THE WORD THE TABLE IS TAKEN AT

def test_table_word_from_the_pump_charge():
    cdac = {"cdac_lsb": 1.5625e-15, "cdac_gain_lo": 0.5, "cdac_gain_hi": 2.0}
    f_ring = 3.0e9
    icp_x1 = 1.5625e-15 * f_ring * 64 / 5       # the pump charge one LSB cancels at word 16
    assert fit.cdac_word(cdac, icp_x1, f_ring) == 16
    assert fit.cdac_word(cdac, 0.75 * icp_x1, f_ring) == 8
    assert fit.cdac_word(cdac, 1.5 * icp_x1, f_ring) == 40
    assert fit.cdac_word(cdac, 3.0 * icp_x1, f_ring) == 63
    assert fit.cdac_word(cdac, 0.2 * icp_x1, f_ring) == 0
    with pytest.raises(fit.FitError):
        fit.cdac_word(dict(cdac, cdac_gain_hi=0.9), icp_x1, f_ring)


@pytest.mark.parametrize("codes", [(0, 16, 32, 48, 63), (0, 8, 16, 24, 32, 40, 48, 56, 62),
                                   (0, 8, 16, 24, 40, 32, 48, 56, 63)])
def test_table_codes_refused_before_any_run(codes):
    with pytest.raises(fit.FitError):
        fit.cdac_table(None, 0.3, 16, codes)
