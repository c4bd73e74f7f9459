import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_run"
LOCK = {"lock": {"figure": "loop.lock_ppm", "max": 100, "unit": "ppm",
                 "corners": ["tt", "ss_hot"]},
        "lock_wl2": {"figure": "loop.lock_ppm", "max": 100, "unit": "ppm", "at": {"wl": 2},
                     "corners": ["tt"]}}


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


# JITTER

def test_jitter_known_answers():
    table = datasheet.jitter_table(CASE, ["tt", "ss_hot"])
    assert table["ss_hot"]["jitter_quantization_ps"] == pytest.approx(2.53661)
    assert table["tt"]["jitter_ps"] == pytest.approx(2.29261)
    assert datasheet.worst_jitter_corner(table) == "ss_hot"


def test_plan_shares():
    lumped = datasheet.SOURCES[4][2]
    assert datasheet.plan_share(lumped) == pytest.approx(math.sqrt(0.25 + 1.0 + 0.81))
    assert datasheet.plan_share(list(datasheet.PLAN)) == pytest.approx(2.4166, abs=1e-4)
    assert datasheet.plan_share(list(datasheet.PLAN)) <= datasheet.PLAN_TOTAL


def test_budget_line_against_its_share():
    table = datasheet.jitter_table(CASE, ["ss_hot"])
    lines = datasheet.budget_worst(table["ss_hot"], "ss_hot")
    ring = next(line for line in lines if line.startswith("| ring |"))
    assert "| 1.5 | 1.38 | 92 % |" in ring
    total = lines[-1]
    assert "| 2.5 | 3.3 | 132 % |" in total


def test_missing_model_log_raises(run):
    (run / "spec" / "model" / "ss_hot" / "command.log").unlink()
    with pytest.raises(datasheet.ReadError, match="no command.log"):
        datasheet.jitter_table(run, ["tt", "ss_hot"])


def test_missing_jitter_figure_raises(run):
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("jitter_cdac_ps")))
    with pytest.raises(datasheet.ReadError, match="no jitter_cdac_ps"):
        datasheet.jitter_table(run, ["tt"])


def test_nan_jitter_figure_raises(run):
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text("\n".join("jitter_ring_ps = nan" if line.startswith("jitter_ring_ps")
                             else line for line in log.read_text().splitlines()) + "\n")
    with pytest.raises(datasheet.ReadError, match="not a number"):
        datasheet.jitter_table(run, ["tt"])


def test_sources_that_do_not_add_up_raise(run):
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text("\n".join("jitter_ps = 1.0" if line.startswith("jitter_ps")
                             else line for line in log.read_text().splitlines()) + "\n")
    with pytest.raises(datasheet.ReadError, match="add to"):
        datasheet.jitter_table(run, ["tt"])


# TUNING CURVES

def test_bands_known_answers():
    vtunes, bands = datasheet.read_bands(CASE / "spec" / "osc" / "tt" / "osc_bands.txt")
    assert vtunes == [0.5, 0.15]
    assert bands[0] == (5.3408, 6.4682)
    assert len(bands) == 3


def test_missing_bands_file_raises(run):
    path = run / "spec" / "osc" / "tt" / "osc_bands.txt"
    path.unlink()
    with pytest.raises(datasheet.ReadError, match="missing"):
        datasheet.read_bands(path)


def test_band_without_frequency_raises(run):
    path = run / "spec" / "osc" / "tt" / "osc_bands.txt"
    path.write_text(path.read_text().replace("4.8435", "nan"))
    with pytest.raises(datasheet.ReadError):
        datasheet.read_bands(path)


# ROWS

def test_rows_known_answers_and_a_stopped_twin():
    cells, stops, from_logs = datasheet.row_cells(CASE, LOCK, {"loop"})
    (name, _, row), = cells
    assert name == "lock"
    assert row[0] == ("tt", "20.8", "79.2 ppm", "stopped", "")
    assert row[1] == ("ss_hot", "12", "88 ppm", "-", "")
    assert stops == {"loop at tt with wire loads x2": "BenchError: the settling run stopped at "
                     "0.31 us, see spec/loop/tt_wl_2/integer_settle.log"}
    assert from_logs == []


def test_row_whose_bench_is_not_in_the_run_reads_not_measured():
    cells, _, _ = datasheet.row_cells(CASE, LOCK, set())
    assert cells[0][2][0][1] == "not measured"


def test_missing_bench_log_raises(run):
    (run / "spec" / "loop" / "tt_wl_2" / "command.log").unlink()
    with pytest.raises(datasheet.ReadError, match="no command.log"):
        datasheet.row_cells(run, LOCK, {"loop"})


def test_log_that_ran_through_without_the_figure_raises(run):
    (run / "spec" / "loop" / "tt_wl_2" / "command.log").write_text("loop: done\n")
    with pytest.raises(datasheet.ReadError, match="without loop.lock_ppm"):
        datasheet.row_cells(run, LOCK, {"loop"})


def test_figure_missing_from_values_is_read_from_its_log(run):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("lock,tt")))
    cells, _, from_logs = datasheet.row_cells(run, LOCK, {"loop"})
    assert cells[0][2][0][1] == "20.8"
    assert from_logs == ["lock at tt"]


def test_missing_report_raises(run):
    (run / "report.json").unlink()
    with pytest.raises(datasheet.ReadError, match="no report.json"):
        datasheet.read_report(run)


# PORTS AND REGISTERS

def test_registers_from_the_rtl():
    regs = datasheet.registers((ROOT / "rtl" / "regs.sv").read_text(),
                               (ROOT / "doc" / "logic.md").read_text())
    by_name = {r[1]: r for r in regs}
    assert by_name["N_INT"][:5] == ("0x0", "N_INT", "4:0", "rw", "24")
    assert by_name["SSC_EN"][2] == "0"
    assert by_name["BAND_OVR"][2:5] == ("5:0", "rw", "0, 0")
    assert by_name["STATUS"][3] == "ro"


def test_status_fields_fill_24_bits():
    rtl = (ROOT / "rtl" / "sabspread_logic.sv").read_text()
    ports = datasheet.logic_ports(rtl, (ROOT / "doc" / "logic.md").read_text())
    fields = {name: bits for bits, name, _ in datasheet.status_bits(rtl, ports)}
    assert fields["state"] == "1:0"
    assert fields["bb_trim"] == "20:15"
    assert fields["acq_fail"] == "23"


def test_schematic_pins_gather_buses():
    pins = datasheet.analog_pins((ROOT / "xschem" / "sabspread.sch").read_text())
    by_name = {p[0]: p for p in pins}
    assert by_name["d[5:0]"][2:4] == (6, "cdac_code")
    assert by_name["outp"][1] == "out"


def test_unknown_schematic_pin_raises():
    with pytest.raises(datasheet.ReadError, match="no meaning"):
        datasheet.analog_pins("C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=xyz}\n")


def test_run_without_the_settling_records_raises(tmp_path):
    with pytest.raises(datasheet.ReadError, match="integer_settle_cycles.csv: missing"):
        datasheet.plot_lock(CASE, tmp_path / "lock.png")
