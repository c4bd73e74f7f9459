import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT))
import stepmodel  # noqa: E402
from bench import BenchError  # noqa: E402
from model.loop import phase_step  # noqa: E402
from model.measure import MeasureError, start_step_response, tail_asymptote  # noqa: E402

T_REF = 8e-9
PARAMS = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())


def decay(n, final_ps, step_ps, tau_cycles):
    k = np.arange(n)
    t = 4e-9 + k * T_REF
    return t, 1e-12 * (final_ps - step_ps * np.exp(-k / tau_cycles))


# KNOWN ANSWERS

@pytest.mark.parametrize("final_ps, step_ps, tau", [(3.0, 100.0, 20.0), (-7.0, 100.0, 25.0),
                                                    (0.0, -80.0, 12.0)])
def test_exponential_return(final_ps, step_ps, tau):
    t, e = decay(300, final_ps, step_ps, tau)
    peak, settle, e_final = start_step_response(t, e)
    assert peak == pytest.approx(1e-12 * abs(step_ps) * np.exp(-1 / tau), rel=1e-9)
    # the first cycle inside 5 ps stays inside
    n = int(np.ceil(tau * np.log(abs(step_ps) / 5.0)))
    assert settle == pytest.approx(n * T_REF, rel=1e-9)
    assert e_final == pytest.approx(1e-12 * final_ps, abs=1e-15)


def test_overshoot_sets_the_peak_and_the_settling():
    t, e = decay(300, 0.0, 100.0, 10.0)
    e[40] = 12e-12                 # a late excursion outside the band
    peak, settle, _ = start_step_response(t, e)
    assert peak == pytest.approx(100e-12 * np.exp(-0.1), rel=1e-9)
    assert settle == pytest.approx(41 * T_REF, rel=1e-9)


@pytest.mark.parametrize("final_ps, tail_ps, tau", [(-4.0, 6.0, 40.0), (3.0, -5.0, 25.0),
                                                    (0.0, 3.0, 90.0)])
def test_asymptote_of_a_slow_tail(final_ps, tail_ps, tau):
    n = np.arange(150)
    e = 1e-12 * (final_ps + tail_ps * np.exp(-n / tau))
    assert tail_asymptote(e, span=62) == pytest.approx(1e-12 * final_ps, abs=0.02e-12)


def test_asymptote_refuses_a_ramp():
    e = 1e-12 * (0.2 * np.arange(150))
    with pytest.raises(MeasureError):
        tail_asymptote(e, span=62)


def test_tail_moves_the_settling():
    # the last cycles still sit 1.5 ps above the asymptote; their mean would cut the settling
    t, e = decay(140, 0.0, 100.0, 8.0)
    e += 1e-12 * 6.0 * np.exp(-np.arange(140) / 45.0)
    peak, settle, e_final = start_step_response(t, e)
    assert e_final == pytest.approx(0.0, abs=0.05e-12)
    k = np.arange(140)
    inside = np.abs(100 * np.exp(-k / 8.0) - 6 * np.exp(-k / 45.0)) < 5
    n = int(np.nonzero(~inside)[0][-1]) + 1
    assert settle == pytest.approx(n * T_REF, rel=1e-9)


# REFUSALS

def test_refuses_a_nan():
    t, e = decay(300, 0.0, 100.0, 20.0)
    e[100] = np.nan
    with pytest.raises(MeasureError):
        start_step_response(t, e)


def test_refuses_a_record_still_moving():
    t, e = decay(300, 0.0, 100.0, 120.0)
    with pytest.raises(MeasureError):
        start_step_response(t, e)


def test_refuses_a_record_that_ends_as_it_settles():
    t, e = decay(80, 0.0, 100.0, 15.0)
    with pytest.raises(MeasureError):
        start_step_response(t, e)


def test_refuses_no_step():
    t, e = decay(300, 0.0, 2.0, 20.0)
    with pytest.raises(MeasureError):
        start_step_response(t, e)


def test_refuses_unequal_arrays():
    t, e = decay(300, 0.0, 100.0, 20.0)
    with pytest.raises(MeasureError):
        start_step_response(t[:-1], e)


# MODEL AGAINST A RUN

def model_record(step):
    """The model's own step as a run from its first stepped edge."""
    t, e, t_step = phase_step(PARAMS, ratio=24.0, step=step)
    keep = t >= t_step - T_REF / 4
    return t[keep], e[keep]


def test_model_against_its_own_step():
    t, e = model_record(100e-12)
    figures, _ = stepmodel.compare(PARAMS, None, t, e, start_step_response(t, e))
    assert figures["step_ps"] == pytest.approx(100.0, abs=0.5)
    assert figures["step_peak_err_pct"] < 1.0
    assert figures["step_settle_err_pct"] < 5.0


def test_a_run_twice_as_slow_is_caught():
    t, e = model_record(100e-12)
    slow = t[0] + 2 * (t - t[0])
    t2 = np.arange(t[0], slow[-1], T_REF)
    e2 = np.interp(t2, slow, e)
    figures, _ = stepmodel.compare(PARAMS, None, t2, e2, start_step_response(t2, e2))
    assert figures["step_settle_err_pct"] > 30.0


def test_a_start_off_the_step_is_refused():
    t, e = model_record(100e-12)
    with pytest.raises(BenchError):
        stepmodel.compare(PARAMS, None, t, 0.3 * e, start_step_response(t, 0.3 * e))
