import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import ringcurve  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "ringcurve_stopped.log").read_text()


def test_stopped_points(tmp_path):
    log = tmp_path / "ring.log"
    log.write_text(LOG)
    assert ringcurve.stopped_points(log, 4) == [1, 3]


@pytest.mark.parametrize("change", [
    ("RINGCURVE_POINT 2 done\n", ""),                              # a point that never finished
    ("RINGCURVE_ALL_DONE\n", ""),                                  # deck cut short
    ("No. of Data Rows : 1210\n", "Error: singular matrix\n"),     # a failure that is not a step
], ids=["missing_point", "no_end", "other_error"])
def test_stopped_points_garbled(tmp_path, change):
    log = tmp_path / "ring.log"
    log.write_text(LOG.replace(*change))
    with pytest.raises(ringcurve.RingCurveError):
        ringcurve.stopped_points(log, 4)


def test_stopped_points_count(tmp_path):
    log = tmp_path / "ring.log"
    log.write_text(LOG)
    with pytest.raises(ringcurve.RingCurveError):
        ringcurve.stopped_points(log, 5)


# DRIFT

def ring_record(path, tend=100e-9, slow_from=30e-9, ppm=-100.0, dead_from=None, nan_at=None):
    t = np.arange(0.0, tend, 2e-12)
    f = np.where(t < slow_from, 3.0e9, 3.0e9 * (1 + 1e-6 * ppm))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    vp = 0.3 + 0.3 * np.sin(phase)
    if dead_from is not None:
        vp[t >= dead_from] = 0.3
    vn = 0.6 - vp
    if nan_at is not None:
        vp[np.searchsorted(t, nan_at)] = np.nan
    cols = [t, vp, t, vn, t, np.zeros_like(t), t, np.zeros_like(t)]
    np.savetxt(path, np.column_stack(cols))


def run_drift(monkeypatch, tmp_path, **record):
    path = tmp_path / "pt000.dat"
    ring_record(path, **record)
    monkeypatch.setattr(ringcurve, "measure_points", lambda *a, **k: [{"file": str(path)}])
    return ringcurve.drift("h", "n", str(tmp_path), 0, 0.3)


def test_drift_signed(monkeypatch, tmp_path):
    res = run_drift(monkeypatch, tmp_path)
    assert res["ppm"] == pytest.approx(-100.0, abs=2.0)
    assert res["points_ppm"] == pytest.approx(-100.0, abs=2.0)


@pytest.mark.parametrize("record", [
    {"tend": 90e-9},              # record short of the late window
    {"dead_from": 85e-9},         # carrier lost in the late window
    {"nan_at": 50e-9},            # a NaN in the record
], ids=["short", "no_carrier", "nan"])
def test_drift_refused(monkeypatch, tmp_path, record):
    with pytest.raises(ringcurve.RingCurveError):
        run_drift(monkeypatch, tmp_path, **record)
