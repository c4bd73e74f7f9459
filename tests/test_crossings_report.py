"""The crossings report: a run that ran, a missed row, and runs that must read as failures."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings_report  # noqa: E402

CORNER = "ss_hot_fast_rc"
ABOUT = "Design review R12: charge at code 32 within 1 LSB of zero over node A's control window"
LABELS = {ABOUT: "r12_zero_lsb"}


def write_run(out, log, printed="cdac_charge: done\n", exit_code=0, status=None):
    run = out / f"cdac_charge.{CORNER}"
    folder = run / "spec" / "cdac_charge" / CORNER
    folder.mkdir(parents=True)
    (out / f"cdac_charge.{CORNER}.meta").write_text(
        f"bench cdac_charge\ncorner {CORNER}\nstarted 2026-01-01T00:00:00Z\nseconds 60\n"
        f"exit {exit_code}\nfolder {run}\n")
    (out / f"cdac_charge.{CORNER}.txt").write_text(printed)
    if log is not None:
        (folder / "command.log").write_text(log)
    if status:
        (run / "spec" / "table.md").write_text(
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            "|---|---|---|---|---|---|---|---|\n"
            f"| {ABOUT} | at most 1 | 1.2 | LSB | {CORNER} | 1.2 | 1.2 | {status} |\n")


def test_ran_with_tables_beside_figures(tmp_path):
    write_run(tmp_path, "code 0 1\ngain_g0 0.49  (relative to g = 16)\nzero_lsb = 0.8\n",
              status="met on the schematic")
    run = crossings_report.read_run(tmp_path, "cdac_charge", CORNER, LABELS)
    assert run["reason"] is None and not run["missed"]
    assert run["figures"][CORNER]["zero_lsb"] == ["0.8"]
    assert run["rows"][0]["name"] == "r12_zero_lsb"


def test_missed_row_is_not_a_failure_to_run(tmp_path):
    write_run(tmp_path, "zero_lsb = 1.2\n", exit_code=1, status="missed on the schematic")
    run = crossings_report.read_run(tmp_path, "cdac_charge", CORNER, LABELS)
    assert run["reason"] is None
    assert [r["name"] for r in run["missed"]] == ["r12_zero_lsb"]


def test_failures(tmp_path):
    cases = {
        "garbled": dict(log="zero_lsb = 1.2 LSB\n"),
        "nan": dict(log="zero_lsb = nan\n"),
        "no log": dict(log=None),
        "no figure": dict(log="cdac_charge: done\n"),
        "crash": dict(log="zero_lsb = 0.5\n", printed="bench exited with 1\n", exit_code=1),
        "exit without miss": dict(log="zero_lsb = 0.5\n", exit_code=1),
    }
    for name, case in cases.items():
        out = tmp_path / name.replace(" ", "_")
        out.mkdir()
        write_run(out, **case)
        run = crossings_report.read_run(out, "cdac_charge", CORNER, LABELS)
        assert run["reason"] is not None, name
    assert crossings_report.read_run(tmp_path, "osc", CORNER, LABELS) is None
