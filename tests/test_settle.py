"""The settling run's behavioural block: its curve fit, netlist surgery and output phase."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib"))
import loopdeck  # noqa: E402
import settle  # noqa: E402
from bench import BenchError  # noqa: E402


def quadratic(f0, k1, k2, v0):
    return lambda v: f0 + k1 * (v - v0) + k2 * (v - v0) ** 2


@pytest.mark.parametrize("k2", [0.0, -3.7e9, 2.0e9])
def test_curve_fit_returns_a_quadratic_it_was_given(k2):
    f = quadratic(3.0e9, -1.56e9, k2, 0.31)
    vf = np.array([0.15, 0.325, 0.5])
    vl = np.array([0.295, 0.325])
    f0, k1, k2_fit, v0 = settle.curve_fit((vf, f(vf)), (vl, f(vl)), 0.31)
    assert v0 == pytest.approx(0.31)
    assert k1 == pytest.approx(-1.56e9, rel=1e-9)
    assert k2_fit == pytest.approx(k2, abs=1e-3)
    assert f0 == pytest.approx(3.0e9, rel=1e-12)


@pytest.mark.parametrize("bad", ["nan", "short"])
def test_curve_fit_refuses_garbled_points(bad):
    vf = np.array([0.15, 0.325, 0.5])
    ff = np.array([3.2e9, 3.0e9, 2.7e9])
    vl, fl = np.array([0.3, 0.33]), np.array([3.02e9, 2.98e9])
    if bad == "nan":
        fl = np.array([3.02e9, np.nan])
    else:
        vf, ff = vf[:2], ff[:2]
    with pytest.raises(BenchError):
        settle.curve_fit((vf, ff), (vl, fl), 0.31)


def test_output_phase_and_edges_of_a_steady_rotation():
    f_out, n = 3.0e9, 24
    t = np.linspace(0, 80e-9, 20001)
    theta = 2 * math.pi * f_out / n * t + 0.3
    w = {"v(phx)": np.cos(theta), "v(phy)": np.sin(theta)}
    phase = settle.output_phase(w, n)
    assert phase[-1] == pytest.approx(f_out * t[-1], rel=1e-9)
    edges = settle.output_edges(t, phase)
    assert np.allclose(np.diff(edges), 1 / f_out, rtol=1e-6)


def test_output_phase_takes_each_divisions_modulus():
    # two divisions of 24 then one of 25 at one divided turn each: 73 output cycles
    t = np.linspace(0, 3.0, 30001)
    theta = 2 * math.pi * t
    nmod = np.where(t < 2.0, 24.0, 25.0)
    w = {"v(phx)": np.cos(theta), "v(phy)": np.sin(theta), "v(nmod)": nmod}
    assert settle.output_phase(w)[-1] == pytest.approx(73.0, abs=1e-3)


def test_output_edges_refuse_a_dead_output():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError):
        settle.output_edges(t, np.zeros_like(t))
    w = {"v(phx)": np.full_like(t, np.nan), "v(phy)": np.zeros_like(t)}
    with pytest.raises(BenchError):
        settle.output_phase(w, 24)


LOOP = """* a loop netlist as xschem writes it
.subckt sabspread ref en fb
+ outp outn vdd vss
xpfd ref fb up dn vdd vss pfd
xvco vtune ringp ringn tap vdd vss vco
xcml ringp ringn outp outn vdd vss cml
xd1 tap mo1 o1 vdd vss div23_tspc
xd2 o1 o2 vdd vss div23
xd3 o2 o3 vdd vss div23
xd4 o3 o4 vdd vss div23
xrt mo1 tap fb vdd vss retime
Cw_fb fb vss 4f
.ends
"""


def test_settle_netlist_replaces_the_ring_and_dividers(tmp_path, monkeypatch):
    path = tmp_path / "sabspread.spice"
    path.write_text(LOOP)
    monkeypatch.setattr(loopdeck, "LOOP_NETLIST", path)
    text = settle.settle_netlist()
    names = [ln.split()[0] for ln in text.splitlines() if ln and ln[0] in "xXcC"]
    assert names == ["xpfd", "Cw_fb", "xosc"]
    assert "+ outp outn vdd vss nmod phx phy" in text
    assert text.rstrip().endswith(".ends sabspread_settle")


def test_settle_netlist_refuses_a_loop_without_the_ring(tmp_path, monkeypatch):
    path = tmp_path / "sabspread.spice"
    path.write_text(LOOP.replace("xvco vtune ringp ringn tap vdd vss vco\n", ""))
    monkeypatch.setattr(loopdeck, "LOOP_NETLIST", path)
    with pytest.raises(BenchError):
        settle.settle_netlist()


@pytest.mark.parametrize("k2", [0.0, -3.7e9, 3.7e9])
@pytest.mark.parametrize("df", [-2e6, 0.0, 1.5e6])
def test_lock_vtune_meets_the_target_on_the_curve(k2, df):
    fit = (3.0e9, -1.5e9, k2, 0.31)
    v = settle.lock_vtune(fit, 3.0e9 + df)
    assert settle.frequency(fit, v) == pytest.approx(3.0e9 + df, abs=1.0)
    assert abs(v - 0.31) < 0.01


def test_lock_vtune_refuses_a_target_the_curve_misses():
    with pytest.raises(BenchError):
        settle.lock_vtune((3.0e9, -1.5e9, 3.7e9, 0.31), 2.0e9)
    with pytest.raises(BenchError):
        settle.lock_vtune((3.0e9, 0.0, 0.0, 0.31), 3.1e9)
