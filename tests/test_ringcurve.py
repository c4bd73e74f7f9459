import pathlib
import sys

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
