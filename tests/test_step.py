import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import step  # noqa: E402

T_REF = 8e-9
VDD = 0.7


def uneven_time(t_end, dt, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(dt * (0.5 + rng.random(int(2.2 * t_end / dt))))])
    return np.append(t[t < t_end - 0.1 * dt], t_end)


def pulses(t, edges, edge=20e-12):
    """0..VDD pulses rising at each time in `edges`, high for half a reference period."""
    v = np.zeros_like(t)
    for t0 in edges:
        up = np.clip((t - t0) / edge, 0, 1)
        down = np.clip((t - t0 - T_REF / 2) / edge, 0, 1)
        v += VDD * (up - down)
    return v


def ref_edges(n, k_step=None, delay=0.0, t0=3e-9):
    k = np.arange(n)
    return t0 + k * T_REF + (delay * (k >= k_step) if k_step is not None else 0.0)


# KNOWN DELAYS

@pytest.mark.parametrize("offset", [37e-12, -45e-12, 0.0, 1.2e-9, -1.2e-9])
def test_known_offset(offset):
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    ref_t, e = step.edge_errors(t, pulses(t, r), pulses(t, r + offset), VDD / 2, 2e-9, 95e-9)
    assert ref_t.size >= 10
    assert np.allclose(e, offset, atol=0.05e-12)


def test_step_of_the_reference():
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    rs = ref_edges(12, k_step=6, delay=100e-12)
    ref_t, e = step.edge_errors(t, pulses(t, rs), pulses(t, r + 10e-12), VDD / 2, 2e-9, 95e-9)
    assert np.allclose(e[:6], 10e-12, atol=0.05e-12)
    assert np.allclose(e[6:], -90e-12, atol=0.05e-12)


# REFUSALS

def test_missing_fb_edge():
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    with pytest.raises(measure.MeasureError):
        step.edge_errors(t, pulses(t, r), pulses(t, np.delete(r, 5) + 20e-12), VDD / 2,
                         2e-9, 95e-9)


def test_fb_half_a_period_off():
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    with pytest.raises(measure.MeasureError):
        step.edge_errors(t, pulses(t, r), pulses(t, r + T_REF / 2), VDD / 2, 2e-9, 95e-9)


def test_extra_reference_edge():
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    with pytest.raises(measure.MeasureError):
        step.edge_errors(t, pulses(t, np.sort(np.append(r, r[4] + T_REF / 2 + 1e-9))),
                         pulses(t, r), VDD / 2, 2e-9, 95e-9)


def test_nan_in_record():
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    fb = pulses(t, r)
    fb[len(t) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        step.edge_errors(t, pulses(t, r), fb, VDD / 2, 2e-9, 95e-9)


def test_window_outside_record():
    t = uneven_time(100e-9, 4e-12)
    r = ref_edges(12)
    with pytest.raises(measure.MeasureError):
        step.edge_errors(t, pulses(t, r), pulses(t, r), VDD / 2, 2e-9, 120e-9)


def test_flat_fb():
    t = uneven_time(100e-9, 4e-12)
    with pytest.raises(measure.MeasureError):
        step.edge_errors(t, pulses(t, ref_edges(12)), np.full_like(t, VDD), VDD / 2,
                         2e-9, 95e-9)


# REFERENCE SOURCE

def test_stepped_reference_edges():
    text = step.stepped_reference(VDD, 3e-9, 60e-9, 3, 100e-12)
    body = text.replace("PWL(", " ").replace(")", " ").replace("\n+", " ")
    values = [float(x) for x in body.split()]
    pts = np.array(values).reshape(-1, 2)
    assert np.all(np.diff(pts[:, 0]) > 0)
    rising = pts[1:][(pts[1:, 1] == VDD) & (pts[:-1, 1] == 0)][:, 0] - step.EDGE
    expect = ref_edges(len(rising), k_step=3, delay=100e-12)
    assert len(rising) == 8
    assert np.allclose(rising, expect, atol=1e-15)
