import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib"))
import closedloop  # noqa: E402
from bench import BenchError  # noqa: E402

VDD = 0.7
T = closedloop.T_REF
F0 = 24 / T
DT = 2e-12
CORNER = types.SimpleNamespace(vdd=VDD, name="tt")


def smooth(x):
    """A logic level that rises where sin(2 pi x) rises through zero, with edges of a few ps."""
    return VDD / 2 * (1 + np.tanh(np.sin(2 * np.pi * x) / 0.02))


def record(free_ppm, drift_ppm_per_us, pull_ps_per_cycle, step=100e-12, t_end=260e-9):
    """A transistor run: the ring free-running at free_ppm off the target, its frequency moving
    by drift_ppm_per_us, released on an fb edge after 160 ns with the reference `step` late;
    from the release the loop slows the ring so that fb falls back by pull_ps_per_cycle more
    in each cycle than the cycle before (a ramp of frequency), and vtune rises with it."""
    t = np.arange(0.0, t_end, DT)
    f = F0 * (1 + 1e-6 * free_ppm + drift_ppm_per_us * t)
    phase = np.concatenate([[0.0], np.cumsum(f[:-1] * DT)]) + 3.0
    fb_free = np.interp(24 * np.arange(1, int(phase[-1] // 24)) + 0.5, phase, t)
    release = fb_free[fb_free > 160e-9][0]
    after = np.clip(t - release, 0, None)
    slow = F0 * F0 * 1e-12 * pull_ps_per_cycle / 24 * after / T
    f_loop = f - slow
    phase_loop = np.concatenate([[0.0], np.cumsum(f_loop[:-1] * DT)]) + 3.0
    ref = np.where(t > release + step - T / 4, smooth((t - release - step) / T), 0.0)
    vtune = 0.3 + pull_ps_per_cycle / 1.5 * 1e-3 * after / T
    w = {"time": t, "v(outp)": np.sin(2 * np.pi * phase_loop), "v(outn)": np.zeros_like(t),
         "v(fb)": smooth((phase_loop - 0.5) / 24), "v(ref)": ref,
         "v(xloop.vtune)": vtune, "i(Vdd)": np.full_like(t, -4e-3)}
    return w, release - T / 2, (t, phase, phase_loop)


def expected_net(t, phase, phase_loop, release, cycles=closedloop.TR_CYCLES):
    """fb's move over the cycles against the free-running ring's, from the two phases."""
    k0 = np.interp(release, t, phase_loop)
    marks = k0 + 24 * np.array([0, cycles - 1])
    loop = np.interp(marks, phase_loop, t)
    free = np.interp(marks, phase, t)
    return (loop[1] - loop[0]) - (free[1] - free[0])


def figures(w, t_arm):
    out, (correction, dv, drift) = closedloop.cycle_figures(CORNER, w, 24, F0, -1.7e9, t_arm,
                                                            free=True)
    assert drift.size == closedloop.TR_CYCLES
    assert 1e12 * correction == pytest.approx(out["tr_net_correction_ps"])
    return out


def test_dead_loop_on_a_drifting_ring_reads_no_correction():
    w, t_arm, _ = record(free_ppm=-300, drift_ppm_per_us=-400, pull_ps_per_cycle=0)
    out = figures(w, t_arm)
    assert out["tr_offset_first_ps"] == pytest.approx(-100, abs=1)
    assert abs(out["tr_correction_ps"]) > 20          # the ring's own drift
    assert abs(out["tr_net_correction_ps"]) < 0.5
    assert out["tr_wrong_sign"] == 1
    assert out["tr_count_errors"] == 0


def test_correction_is_read_net_of_the_drift():
    w, t_arm, (t, phase, phase_loop) = record(free_ppm=-300, drift_ppm_per_us=-400,
                                              pull_ps_per_cycle=1.5)
    out = figures(w, t_arm)
    release = t_arm + T / 2
    net = expected_net(t, phase, phase_loop, release)
    assert net > 50e-12
    assert out["tr_net_correction_ps"] == pytest.approx(1e12 * net, abs=0.5)
    assert out["tr_free_ppm"] == pytest.approx(-300 - 400 * release / 1e-6, abs=10)
    assert abs(out["tr_free_fit_ps"]) < 0.3
    assert out["tr_vtune_move_mv"] == pytest.approx(9.0, abs=0.1)
    assert abs(out["tr_sag_ps"]) < 1e-6
    assert out["tr_wrong_sign"] == 0


def test_too_short_a_free_run_is_refused():
    w, t_arm, _ = record(free_ppm=0, drift_ppm_per_us=0, pull_ps_per_cycle=1.0)
    keep = w["time"] >= t_arm - 40e-9
    cut = {k: v[keep] for k, v in w.items()}
    with pytest.raises(BenchError, match="free run"):
        figures(cut, t_arm)


def test_release_time_leaves_the_free_run_and_half_a_period_to_fb():
    t_arm = closedloop.release_time(F0)
    assert t_arm >= closedloop.T_RST + closedloop.T_FREE
    first = closedloop.T_RST + closedloop.FB_FIRST_PERIODS / F0
    assert ((t_arm - first) / T) % 1 == pytest.approx(0.5)


def test_drift_answer_scales_the_settling_step():
    # a step of -100 ps that the loop takes back 10 % a cycle, and vtune 0.2 mV a cycle
    k = np.arange(closedloop.TR_CYCLES)
    e = -100e-12 + 10e-12 * k
    vtune = 0.3 + 0.2e-3 * k
    # the drift adds 1 ps of fb - ref in each cycle: ten small steps
    drift = 1e-12 * k
    added_e, added_v = closedloop.drift_response(e, vtune, 0.0, drift)
    # a step of +1 ps at cycle j is answered by -0.1 ps a cycle from then on
    assert added_e == pytest.approx(-0.1e-12 * sum(range(closedloop.TR_CYCLES - 1)))
    assert added_v == pytest.approx(-2e-6 * sum(range(closedloop.TR_CYCLES - 1)))


def test_drift_answer_refuses_a_record_without_a_step_or_with_a_nan():
    k = np.arange(closedloop.TR_CYCLES)
    e = -100e-12 + 10e-12 * k
    vtune = 0.3 + 0.2e-3 * k
    drift = 1e-12 * k
    with pytest.raises(BenchError, match="step"):
        closedloop.drift_response(e, vtune, e[0] - 5e-12, drift)
    bad = vtune.copy()
    bad[3] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        closedloop.drift_response(e, bad, 0.0, drift)
    with pytest.raises(BenchError, match="ten cycles"):
        closedloop.drift_response(e[:5], vtune, 0.0, drift)
