"""The flow bench's reader of OpenROAD and KLayout reports: known figures, and reports that must be refused."""
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# CORNER REPORT

def test_corners_known_slack():
    slack = flow_report.read_corners(case("corners_met.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(1328.2195)
    assert slack[("fast", "hold")] == pytest.approx(18.1413)
    assert slack[("typ", "hold")] == pytest.approx(34.4311)
    assert len(slack) == 6


def test_corners_negative_slack_is_the_worst_group():
    slack = flow_report.read_corners(case("corners_negative.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(-412.5)


def test_corners_garbled_number_is_refused():
    with pytest.raises(flow_report.ReportError, match="not a path group"):
        flow_report.read_corners(case("corners_garbled.rpt"))


@pytest.mark.parametrize("text, message", [
    ("", "no section"),
    ("==== corner slow setup\n", "no slack table"),
    ("worst slack max 12.0\n", "before the first section"),
    ("==== corner slow setup\nGroup Slack\n---\nclk_ref 1.0\n==== corner slow setup\n", "twice"),
    ("==== corner slow setup\nGroup Slack\n---\nclk_ref nan\n", "not a path group"),
    ("==== corner slow setup\nGroup Slack\n---\n", "no slack table"),
])
def test_corners_malformed_sections_are_refused(text, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.read_corners(text)


# POWER

def test_power_at_typical_corner():
    assert flow_report.read_power(case("finish_power.rpt"), "typ") == pytest.approx(3.80e-3)
    assert flow_report.read_power(case("finish_power.rpt"), "slow") == pytest.approx(3.05e-3)


def test_power_missing_corner_is_refused():
    with pytest.raises(flow_report.ReportError, match="no total at corner typ"):
        flow_report.read_power(case("finish_power_no_typ.rpt"), "typ")


def test_power_garbled_total_is_refused():
    with pytest.raises(flow_report.ReportError, match="not a number"):
        flow_report.read_power(case("finish_power_garbled.rpt"), "typ")


def test_power_section_missing_is_refused():
    with pytest.raises(flow_report.ReportError, match="no report_power section"):
        flow_report.read_power(case("corners_met.rpt"), "typ")


# ROUTER

def test_route_counts():
    assert flow_report.read_route_violations(case("route_clean.json")) == 0
    assert flow_report.read_route_violations(case("route_left.json")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_no_count.json", "no detailedroute__route__drc_errors"),
    ("route_no_antenna.json", "no detailedroute__antenna__violating__nets"),
    ("route_truncated.json", "not JSON"),
])
def test_route_bad_metrics_are_refused(name, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.read_route_violations(case(name))


# KLAYOUT DRC

def test_drc_clean():
    assert flow_report.read_drc(case("drc_clean.lyrdb")) == {}


def test_drc_items_by_check():
    assert flow_report.read_drc(case("drc_items.lyrdb")) == {"M2.S.1": 2, "V1.M1.EN.1": 1}


@pytest.mark.parametrize("name, message", [
    ("drc_no_categories.lyrdb", "did not run"),
    ("drc_truncated.lyrdb", "not a KLayout database"),
])
def test_drc_bad_reports_are_refused(name, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.read_drc(case(name))


# A WHOLE RUN FOLDER

def run_folder(tmp_path, corners="corners_met.rpt", route="route_clean.json", drc="drc_clean.lyrdb",
               power="finish_power.rpt"):
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs = tmp_path / "logs" / flow_report.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in [(corners, reports / "6_corners.rpt"), (power, reports / "6_finish.rpt"),
                           (route, logs / "5_2_route.json"), (drc, reports / "6_drc.lyrdb")]:
        if source is not None:
            shutil.copy(CASES / source, target)
    return tmp_path


def test_figures_of_a_clean_run(tmp_path):
    result = flow_report.figures(run_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(1.3282195)
    assert result["hold_slack_ns"] == pytest.approx(0.0181413)
    assert result["violations"] == 0
    assert result["power_mw"] == pytest.approx(3.80)


def test_figures_count_router_violations(tmp_path):
    assert flow_report.figures(run_folder(tmp_path, route="route_left.json"))["violations"] == 3


def test_drc_figures_of_a_run(tmp_path):
    assert flow_report.drc_figures(run_folder(tmp_path, drc="drc_items.lyrdb")) == {"M2.S.1": 2, "V1.M1.EN.1": 1}
    with pytest.raises(flow_report.ReportError, match="missing KLayout DRC report"):
        flow_report.drc_figures(run_folder(tmp_path / "none", drc=None))


@pytest.mark.parametrize("missing", ["corners", "route", "power"])
def test_figures_refuse_a_missing_report(tmp_path, missing):
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.figures(run_folder(tmp_path, **{missing: None}))


def test_figures_refuse_a_run_without_fast_hold(tmp_path):
    with pytest.raises(flow_report.ReportError, match="no hold slack at the fast corner"):
        flow_report.figures(run_folder(tmp_path, corners="corners_no_fast_hold.rpt"))
