import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import duty  # noqa: E402
import measure  # noqa: E402

NETLIST = """* cells
.subckt vco vtune ringp ringn vdd vss
Nmp1p s1p ringp vring vring pmos_lvt nfin=88
Nmn1p s1p ringp vss vss nmos_lvt nfin=72
Cfix s1p vss 81f
.ends vco
.subckt bias vbn vdd vss
Nvbn vbn vbn vss vss nmos_lvt nfin=1
.ends bias
.subckt cml ringp ringn outp outn vdd vss
Nip outn gp tail vss nmos_slvt nfin=48 m=2
Ntl tail vbn vss vss nmos_lvt nfin=40
.ends cml
"""


# MISMATCH DRAWS

def test_devices_of_ring_and_buffer_only():
    found = duty.devices(NETLIST)
    assert found == [("n.xcml.nip", 96), ("n.xcml.ntl", 40),
                     ("n.xvco.nmn1p", 72), ("n.xvco.nmp1p", 88)]


def test_devices_do_not_depend_on_order():
    blocks = NETLIST.split(".ends")
    reordered = ".ends".join([blocks[2], blocks[1], blocks[0], blocks[3]])
    assert duty.devices(reordered) == duty.devices(NETLIST)


@pytest.mark.parametrize("text", [
    NETLIST.replace("nfin=72", ""),
    NETLIST.replace("nfin=72", "nfin=x"),
    NETLIST.replace("m=2", "m=two"),
    NETLIST.replace(".subckt cml", ".subckt cml2"),
    "",
])
def test_devices_refuse_a_garbled_netlist(text):
    with pytest.raises(duty.DutyError):
        duty.devices(text)


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    found = duty.devices(NETLIST)
    assert duty.draws(found, 701) == duty.draws(list(reversed(found)), 701)
    assert duty.draws(found, 701) != duty.draws(found, 702)


def test_draw_sigma_falls_with_the_root_of_the_fins():
    found = [("n.xvco.one", 1), ("n.xvco.many", 49)]
    values = np.array([list(duty.draws(found, seed).values()) for seed in range(3000)])
    one, many = values[:, 1], values[:, 0]     # sorted by path: many, one
    assert np.std(one) == pytest.approx(0.035, rel=0.05)
    assert np.std(many) == pytest.approx(0.005, rel=0.05)
    assert abs(np.mean(one)) < 0.003


# BAND CHOICE

def ring(code):
    """A ring whose period grows by 12 % of band 0's with every code (band 0 at 6 GHz)."""
    return 1.0 / ((1.0 + 0.12 * np.asarray(code, float)) / 6e9)


@pytest.mark.parametrize("bands", [(0, 8, 16), (16, 8, 0)])
def test_choose_bands_nearest_at_vmid(bands):
    targets = [ring(5) * 1.01, ring(12) / 1.01, ring(3)]
    assert duty.choose_bands(bands, ring(np.array(bands)), targets) == [5, 12, 3]


def test_choose_bands_beyond_the_last_measured_band():
    bands = (0, 8, 16)
    assert duty.choose_bands(bands, ring(np.array(bands)), [ring(27), ring(40)]) == [27, 31]


@pytest.mark.parametrize("freqs", [
    [6e9, 3e9, 4e9],
    [6e9, float("nan"), 2e9],
    [6e9, 3e9],
    [6e9, -3e9, 2e9],
])
def test_choose_bands_refuses(freqs):
    with pytest.raises(duty.DutyError):
        duty.choose_bands((0, 8, 16), freqs, [3e9])


# DUTY OF A RECORD

def record(high_fraction, amplitude=0.5, f=3e9, t_end=4e-9, step=5e-12, seed=2):
    """outp and outn of a CML output with 20 ps edges, high_fraction of each period high."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(step * (0.5 + rng.random(int(2.2 * t_end / step))))])
    t = np.append(t[t < t_end - 0.1 * step], t_end)
    per, edge = 1.0 / f, 20e-12
    x = np.mod(t + edge / 2, per)
    fall = high_fraction * per + edge / 2 - edge / 2
    v = np.where(x < edge, -1 + 2 * x / edge, 1.0)
    v = np.where(x >= fall, 1 - 2 * (x - fall) / edge, v)
    v = np.where(x >= fall + edge, -1.0, v)
    v = amplitude * v
    return t, 0.45 + v / 2, 0.45 - v / 2


@pytest.mark.parametrize("fraction", [0.47, 0.53])
def test_duty_pct_known_answer_and_swapped_outputs(fraction):
    t, outp, outn = record(fraction)
    assert duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9) == pytest.approx(
        100 * fraction, abs=0.05)
    assert duty.duty_pct(t, outn, outp, 1.2e-9, 2.6e-9, 3e9) == pytest.approx(
        100 * (1 - fraction), abs=0.05)


def test_duty_pct_refuses_a_dead_output():
    t, outp, outn = record(0.5, amplitude=0.05)
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9)


def test_duty_pct_refuses_a_stuck_output():
    t, outp, outn = record(0.5)
    outp = np.where(t > 1.8e-9, 0.7, outp)
    outn = np.where(t > 1.8e-9, 0.2, outn)
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9)


def test_duty_pct_refuses_a_short_record_and_a_nan():
    t, outp, outn = record(0.5, t_end=2.2e-9)
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9)
    t, outp, outn = record(0.5)
    outp[len(t) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9)


@pytest.mark.parametrize("f", [1.5e9, 2.8e9, 3.2e9])
def test_duty_pct_refuses_the_wrong_rate(f):
    t, outp, outn = record(0.5, f=f)
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9)


def test_duty_pct_takes_a_rate_just_inside():
    t, outp, outn = record(0.5, f=2.9e9)
    assert duty.duty_pct(t, outp, outn, 1.2e-9, 2.6e-9, 3e9) == pytest.approx(50, abs=0.05)


# RUN LOG

STOPPED_LOG = (ROOT / "tests" / "cases" / "ringcurve_stopped.log").read_text()
RECOVERED = ("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1004",
             "Using SPARSE 1.3 as Direct Linear Solver\n"
             "Warning: singular matrix:  check node n.xbias.nlvm#di\n\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
             "No. of Data Rows : 1004")


INSIDE = ("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1004",
          "Using SPARSE 1.3 as Direct Linear Solver\nNote: Starting dynamic gmin stepping\n"
          "Warning: singular matrix:  check node n.xrt.nhp#di\n\n"
          "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1004")


def test_singular_matrix_inside_gmin_stepping_recovered(tmp_path):
    log = tmp_path / "ring.log"
    log.write_text(STOPPED_LOG.replace(*INSIDE))
    assert duty.ringcurve.stopped_points(str(log), 4) == [1, 3]
    broken = STOPPED_LOG.replace(INSIDE[0], INSIDE[1].replace(
        "Note: Dynamic gmin stepping completed\n", ""))
    log.write_text(broken)
    with pytest.raises(duty.ringcurve.RingCurveError):
        duty.ringcurve.stopped_points(str(log), 4)


def test_operating_point_recovered_by_gmin_stepping(tmp_path):
    log = tmp_path / "duty.log"
    log.write_text(STOPPED_LOG.replace(*RECOVERED))
    assert duty.ringcurve.stopped_points(str(log), 4) == [1, 3]


@pytest.mark.parametrize("change", [
    (RECOVERED[0], RECOVERED[1].replace("Note: Dynamic gmin stepping completed\n", "")),
    (RECOVERED[0], RECOVERED[1].replace("Warning", "Error")),
    ("RINGCURVE_POINT 2 done\n", ""),
], ids=["not_recovered", "error", "missing_point"])
def test_run_log_refused(tmp_path, change):
    log = tmp_path / "duty.log"
    log.write_text(STOPPED_LOG.replace(*change))
    with pytest.raises(duty.ringcurve.RingCurveError):
        duty.ringcurve.stopped_points(str(log), 4)


# The operating-point search of the cdac_charge deck of the planted CDAC bit swap at ss_cold:
# both gmin methods fail and source stepping completes.
SOURCE_STEPPED = ("Note: Starting dynamic gmin stepping\n"
                  "Warning: singular matrix:  check nodes xdac.lm and vsup#branch\n\n"
                  "Warning: Dynamic gmin stepping failed\n"
                  "Note: Starting true gmin stepping\n"
                  "Warning: True gmin stepping failed\n"
                  "Note: Starting source stepping\n"
                  "Note: Source stepping completed\n")


def test_operating_point_recovered_by_source_stepping(tmp_path):
    log = tmp_path / "duty.log"
    log.write_text(STOPPED_LOG.replace(INSIDE[0], "Using SPARSE 1.3 as Direct Linear Solver\n"
                                       + SOURCE_STEPPED + "No. of Data Rows : 1004"))
    assert duty.ringcurve.stopped_points(str(log), 4) == [1, 3]


def test_source_stepping_that_fails_is_refused(tmp_path):
    failed = SOURCE_STEPPED.replace("Note: Source stepping completed\n",
                                    "Warning: source stepping failed\n")
    assert "singular matrix" in duty.ringcurve.recovered(failed)
    log = tmp_path / "duty.log"
    log.write_text(STOPPED_LOG.replace(INSIDE[0], "Using SPARSE 1.3 as Direct Linear Solver\n"
                                       + failed + "No. of Data Rows : 1004"))
    with pytest.raises(duty.ringcurve.RingCurveError):
        duty.ringcurve.stopped_points(str(log), 4)
