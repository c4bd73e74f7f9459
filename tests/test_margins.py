import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import margins  # noqa: E402
import summary  # noqa: E402


def test_upper_limit_takes_the_largest_value():
    spec = {"max": 100}
    assert summary.margin([21.5, 5.0], spec) == pytest.approx(78.5)
    assert summary.margin([5.0, 21.5], spec) == pytest.approx(78.5)


def test_lower_limit_takes_the_least_value():
    spec = {"min": 20}
    assert summary.margin([34.6, 55.0], spec) == pytest.approx(14.6)
    assert summary.margin([55.0, 34.6], spec) == pytest.approx(14.6)


def test_two_sided_limit_takes_the_nearer_edge():
    spec = {"min": 2.5, "max": 10}
    assert summary.margin([3.5, 9.5], spec) == pytest.approx(0.5)
    assert summary.margin([9.5, 3.5], spec) == pytest.approx(0.5)


def test_missed_limit_is_negative():
    assert summary.margin([-30.0], {"max": -35}) == pytest.approx(-5.0)


def test_row_without_limit_raises():
    with pytest.raises(ValueError):
        summary.margin([1.0], {})


def test_nan_in_a_run_raises(tmp_path):
    spec_dir = tmp_path / "spec"
    spec_dir.mkdir()
    (spec_dir / "values.csv").write_text(
        "row,where,value,unit,netlist\nlock,tt,nan,ppm,schematic\n"
        "lock_wl2,tt wl=2,12,ppm,schematic\n")
    rows = {"lock": {"max": 100, "unit": "ppm"},
            "lock_wl2": {"max": 100, "unit": "ppm", "at": {"wl": 2}}}
    with pytest.raises(ValueError):
        margins.table(tmp_path, rows)
