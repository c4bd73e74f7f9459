import json
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT))
import fit  # noqa: E402
from model.calibration import CalibrationError, gated_offset, ideal_word, judge  # noqa: E402
from model.params import ParamsError  # noqa: E402

PARAMS = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
F0 = 24.1 * 125e6

NETLIST = """* cells
.subckt cp up a vdd vss
Npa a up vdd vdd pmos_lvt nfin=4    $ source
Nna a up vss vss nmos_lvt nfin=1 m=4
Cw a vss 1f
.ends cp
.subckt pfd ref fb vdd vss
Nx ref fb vss vss nmos_lvt nfin=1
.ends pfd
.subckt bbpd ref fb early vdd vss
Nb1 early ref vdd vdd pmos_lvt nfin=2
.ends bbpd
.subckt cdac win a vdd vss
Nd1 a win vss vss nmos_lvt nfin=16
Nd2 a win vdd vdd pmos_lvt nfin=9
.ends cdac
.subckt bias en iref_cp vdd vss
Nmcp iref_cp n1 scp vss nmos_lvt nfin=32
Rscp scp vss {2.5k*rfac}
.ends bias
"""


def offsets(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1].split()[0])
            for line in text.splitlines() if "delvtrand=" in line}


# THRESHOLD DRAWS

def test_draws_known_answer():
    text, draws = fit.mismatched_cells(NETLIST, 7)
    dv = offsets(text)
    assert set(dv) == {"Npa", "Nna", "Nb1", "Nd1", "Nd2", "Nmcp"}
    for cell, devices in (("cp", [("Npa", 4), ("Nna", 4)]), ("cdac", [("Nd1", 16), ("Nd2", 9)]),
                          ("bbpd", [("Nb1", 2)]), ("bias", [("Nmcp", 32)])):
        rng = np.random.default_rng([7, fit.MISMATCH_CELLS.index(cell)])
        for name, fins in devices:
            expected = rng.normal(0.0, 0.035 / math.sqrt(fins))
            assert dv[name] == pytest.approx(expected, abs=1e-6)
        assert [(d[0], d[1]) for d in draws[cell]] == devices
    assert "delvtrand=" in text.splitlines()[2] and text.splitlines()[2].endswith("$ source")
    assert "Nx ref fb vss vss nmos_lvt nfin=1\n" in text
    assert "Rscp scp vss {2.5k*rfac}\n" in text


def test_draws_follow_the_cell_not_its_place():
    moved = "".join(reversed(re.findall(r"\.subckt.*?\.ends \w+\n", NETLIST, re.S)))
    assert offsets(fit.mismatched_cells(moved, 3)[0]) == offsets(fit.mismatched_cells(NETLIST, 3)[0])
    assert offsets(fit.mismatched_cells(NETLIST, 3)[0]) != offsets(fit.mismatched_cells(NETLIST, 4)[0])


def test_draws_sigma():
    lines = [f"N{k} d g 0 0 nmos_lvt nfin={1 + 3 * (k % 2)}" for k in range(4000)]
    text = "\n".join([".subckt cp d g"] + lines + [".ends", ".subckt cdac a", "N0 a a 0 0 nmos_lvt nfin=1",
                      ".ends", ".subckt bbpd a", "N0 a a 0 0 nmos_lvt nfin=1", ".ends",
                      ".subckt bias a", "N0 a a 0 0 nmos_lvt nfin=1", ".ends"])
    dv = [d for _, fins, d in fit.mismatched_cells(text, 11)[1]["cp"] if fins == 1]
    dv4 = [d for _, fins, d in fit.mismatched_cells(text, 11)[1]["cp"] if fins == 4]
    assert np.std(dv) == pytest.approx(0.035, rel=0.05)
    assert np.std(dv4) == pytest.approx(0.0175, rel=0.05)


@pytest.mark.parametrize("text", [
    NETLIST.replace(".subckt bbpd ref fb early vdd vss\nNb1 early ref vdd vdd pmos_lvt nfin=2\n.ends bbpd\n", ""),
    NETLIST.replace("nfin=16", "nfin={w}"),
    NETLIST.replace("nfin=9", "nfin=0"),
    NETLIST.replace("nfin=2", "nfin=2 delvtrand=0.01"),
    NETLIST.replace("Nd2 a win vdd vdd pmos_lvt nfin=9", "Nd2 a win vdd vdd\n+ pmos_lvt nfin=9"),
    NETLIST.replace(".ends cdac\n", ""),
    NETLIST.replace(".ends cp", ".subckt inner a\n.ends inner\n.ends cp"),
    NETLIST + ".subckt bbpd a\nN1 a a 0 0 nmos_lvt nfin=1\n.ends\n",
], ids=["missing_cell", "fin_expression", "no_fins", "drawn_twice", "continuation",
        "no_ends", "nested", "defined_twice"])
def test_draws_garbled(text):
    with pytest.raises(fit.FitError):
        fit.mismatched_cells(text, 1)


# SEED PARAMETERS

def measured(**change):
    m = {"icp_up": PARAMS["icp_up"], "icp_dn": PARAMS["icp_dn"], "cdac_zero": PARAMS["cdac_zero"],
         "cdac_lsb": PARAMS["cdac_lsb"], "sampler_offset": PARAMS["sampler_offset"]}
    m.update(change)
    return m


def test_seed_params_known_answer():
    p = dict(PARAMS, cdac_table_word=32)
    scale = 1.0 + (p["cdac_gain_hi"] - 1.0) * 16 / 47
    m = measured(icp_up=1.5 * p["icp_up"], icp_dn=0.5 * p["icp_dn"],
                 cdac_zero=p["cdac_zero"] + 2e-15, cdac_lsb=p["cdac_lsb"] + 1e-17,
                 sampler_offset=-3e-12)
    out = fit.seed_params(p, m)
    assert out["cp_gain_up"] == pytest.approx(1.5 * p["cp_gain_up"])
    assert out["cp_gain_dn"] == pytest.approx(0.5 * p["cp_gain_dn"])
    assert out["sampler_offset"] == -3e-12
    for c, q, q2 in zip(p["cdac_codes"], p["cdac_table"], out["cdac_table"]):
        assert q2 - q == pytest.approx(scale * (2e-15 + (c - 32) * 1e-17), abs=1e-22)
    assert fit.seed_params(PARAMS, measured())["cdac_table"] == pytest.approx(PARAMS["cdac_table"])
    assert p["cdac_table"] == PARAMS["cdac_table"]


@pytest.mark.parametrize("change", [{"icp_up": float("nan")}, {"icp_dn": -1e-6},
                                    {"cdac_lsb": 0.0}, {"sampler_offset": float("inf")}],
                         ids=["nan", "negative_current", "no_lsb", "infinite_offset"])
def test_seed_params_garbled(change):
    with pytest.raises(fit.FitError):
        fit.seed_params(PARAMS, measured(**change))


# BIAS CURRENTS

class LogRun:
    """Stands in for fit.Run: hands back a fixed ngspice log."""

    def __init__(self, log):
        self.log = log
        self.decks = []

    def head(self, title):
        return [f"* {title}"]

    def spice(self, name, lines, outputs=()):
        self.decks.append(lines)
        return self.log


def test_bias_currents_known_answer():
    run = LogRun("No. of Data Rows : 1\ni(vm_cp) = 2.123400e-05\ni(vm_dac) = 1.987000e-05\n")
    assert fit.bias_currents(run) == (2.1234e-05, 1.987e-05)
    deck = "\n".join(run.decks[0])
    assert "Xbias vdd 0 iref_cp iref_dac" in deck and "Vm_cp cp_m iref_cp 0" in deck


@pytest.mark.parametrize("log", ["i(vm_cp) = 2.1e-05\n", "i(vm_cp) = 2.1e-05\ni(vm_dac) = -1e-09\n",
                                 "i(vm_cp) = nan\ni(vm_dac) = 2e-05\n", ""],
                         ids=["no_dac", "negative", "nan", "empty"])
def test_bias_currents_garbled(log):
    with pytest.raises(fit.FitError):
        fit.bias_currents(LogRun(log))


def test_seed_bandwidth_follows_the_pump():
    from model.figures import bandwidth_at
    from model.params import load_params
    p = load_params(PARAMS)
    band, vtune = 16, 0.35
    low = load_params(fit.seed_params(PARAMS, measured(icp_up=0.7 * PARAMS["icp_up"],
                                                       icp_dn=0.7 * PARAMS["icp_dn"])))
    assert bandwidth_at(low, band, vtune)[0] < 0.9 * bandwidth_at(p, band, vtune)[0]


# IDEAL WORD AND TRIM

def linear_table(params, ratio, word=16):
    target = 0.5 * (params["icp_up"] + params["icp_dn"]) * 5 / 64 / F0
    slope = target / ratio
    return dict(params, cdac_table_word=word,
                cdac_table=[(c - 32) * slope for c in params["cdac_codes"]])


@pytest.mark.parametrize("ratio,word,expected", [(1.5, 16, 39.5), (0.75, 16, 8.0),
                                                 (1.0, 16, 16.0), (1.5, 8, 16 + 47 * 0.125)])
def test_ideal_word(ratio, word, expected):
    # gain ends x0.5 and x2.0: at word 8 the table carries x0.75, so the factor is 1.125
    assert PARAMS["cdac_gain_lo"] == 0.5 and PARAMS["cdac_gain_hi"] == 2.0
    assert ideal_word(linear_table(PARAMS, ratio, word), F0) == pytest.approx(expected)


@pytest.mark.parametrize("change", [{"icp_up": float("nan")}, {"cdac_table": [0.0] * 11}],
                         ids=["nan", "flat_table"])
def test_ideal_word_garbled(change):
    with pytest.raises(ParamsError):
        ideal_word(dict(PARAMS, **change), F0)


def pairs(errors, residues):
    return [(k * 8e-9, e, r) for k, (e, r) in enumerate(zip(errors, residues))]


def test_gated_offset():
    rng = np.random.default_rng(5)
    gated = rng.permutation(np.arange(101) * 1e-12 - 70e-12)          # median -20 ps
    outside = np.full(300, 400e-12)
    residues = np.concatenate([np.full(101, 0.01), np.full(300, 0.3)])
    log = pairs(np.concatenate([gated, outside]), residues)
    assert gated_offset(log, 6.5e-12) == pytest.approx(-26.5e-12)
    assert gated_offset(log, -3e-12) == pytest.approx(-17.0e-12)


@pytest.mark.parametrize("log,offset", [
    (pairs([1e-12] * 100, [0.5] * 100), 0.0),
    (pairs([1e-12] * 100, [0.0] * 100)[:50] + [(1.0, float("nan"), 0.0)], 0.0),
    ([(0.0, 1e-12)] * 100, 0.0),
    (pairs([1e-12] * 100, [0.0] * 100), float("nan")),
    ([], 0.0),
], ids=["none_gated", "nan", "two_columns", "nan_offset", "empty"])
def test_gated_offset_garbled(log, offset):
    with pytest.raises(CalibrationError):
        gated_offset(log, offset)


def test_judge():
    words, trims = np.full(100, 17), np.full(100, -20)
    ok = judge(words, trims, 20.0, -4e-12, False, True)
    assert ok == {"word": 17.0, "trim": -20.0, "gain_converged": True, "trim_converged": True}
    assert judge(words, trims, 20.0, 4e-12, False, True)["trim_converged"]
    assert not judge(words, trims, 23.5, -4e-12, False, True)["gain_converged"]
    assert not judge(words, trims, 20.0, -4e-12, True, True)["gain_converged"]
    assert not judge(np.r_[words[:-1], 63], trims, 17.0, -4e-12, False, True)["gain_converged"]
    assert not judge(words, trims, 20.0, -4e-12, False, False)["trim_converged"]
    assert not judge(words, np.full(100, -32), 20.0, 0.0, False, True)["trim_converged"]
    assert not judge(words, np.full(100, 31), 20.0, 0.0, False, True)["trim_converged"]
    # a gated offset past the tolerance, in both signs: the sampler's decisions are one-sided
    assert not judge(words, trims, 20.0, -6e-12, False, True)["trim_converged"]
    assert not judge(words, trims, 20.0, 6e-12, False, True)["trim_converged"]


@pytest.mark.parametrize("args", [
    (np.zeros(0), np.zeros(0), 16.0, 0.0),
    (np.full(10, 16), np.full(9, 0), 16.0, 0.0),
    (np.full(10, 16), np.full(10, 0), float("nan"), 0.0),
], ids=["empty", "shapes", "nan_target"])
def test_judge_garbled(args):
    with pytest.raises(CalibrationError):
        judge(*args, False, True)
