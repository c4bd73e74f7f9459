"""The whole-loop record: a run that ended, and runs that must read as failures."""
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_transistor_report.py"

GOOD = {"corner": "tt", "band": 10, "maxstep": "4p", "start_offset_ps": -99.8,
        "step_peak_ps": 90.0, "phase_settle_ns": 600.0, "settle_margin_ns": 700.0,
        "divisions": 220, "division_errors": 0, "lock_ppm": 1.2, "lock_drift_ps": -0.5,
        "fb_offset_ps": -5.0, "ref_spur_dbc": -87.0, "vtune_ripple_mv": 0.2, "power_mw": 2.96,
        "run_minutes": 40.0}


def write(out, corner, record=None, exit_code=0):
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{corner}.meta").write_text(f"corner {corner}\nstarted x\nseconds 2400\n"
                                        f"exit {exit_code}\nfolder {out / corner}\n")
    (out / f"{corner}.txt").write_text("bench failed: BenchError: whole: stopped\n"
                                       if exit_code else "")
    if record is not None:
        folder = out / corner / "spec" / "loop_transistor" / corner
        folder.mkdir(parents=True)
        (folder / "loop_transistor.json").write_text(json.dumps(record))


def report(out, corners):
    (out / "run.meta").write_text("config c\ncommit abc1234\nstarted s\njobs 5\nended e\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(out), corners],
                          capture_output=True, text=True)


def test_every_run_ended(tmp_path):
    write(tmp_path, "tt", GOOD)
    r = report(tmp_path, "tt")
    assert r.returncode == 0, r.stderr
    assert "| lock, last 0.5 us (ppm) | 1.20 |" in r.stdout
    assert "commit abc1234" in r.stdout
    assert "Every run ended" in r.stdout


def test_failures_are_listed_and_fail(tmp_path):
    write(tmp_path, "tt", GOOD)
    write(tmp_path, "ss_hot", dict(GOOD, corner="ss_hot", step_failure="not settled"),
          exit_code=1)
    write(tmp_path, "ss_cold", None, exit_code=1)
    r = report(tmp_path, "tt ss_hot ss_cold ff_cold")
    assert r.returncode == 1
    for text in ("ss_hot: not settled", "ss_cold: no record", "ff_cold: no run"):
        assert text in r.stdout
