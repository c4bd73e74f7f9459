import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import race_replay as r  # noqa: E402

PERIOD = 1 / 3.0e9
RELEASE = 1.5e-9
REF0 = 1.47e-9


def chain_edges(ratio=24, count=34, delay=60e-12):
    """Rising and falling fb edges of an ideal chain released at RELEASE."""
    spans = r.divisions(ratio, count)
    rise = RELEASE + delay + np.cumsum(spans) * PERIOD
    return rise, rise + PERIOD


# WORD SEQUENCE

def test_divisions_at_ratio_24():
    assert r.divisions(24, 12) == [16] + [25] * 8 + [24] * 3


def test_divisions_put_edge_k_on_k_ratios():
    spans = r.divisions(24, 34)
    assert sum(spans[:9]) == 9 * 24
    assert sum(spans) == 34 * 24


@pytest.mark.parametrize("ratio, count", [(15, 10), (32, 10), (24, 0)])
def test_divisions_refuse_a_ratio_out_of_range(ratio, count):
    with pytest.raises(r.RaceError):
        r.divisions(ratio, count)


# EDGES AFTER THE RELEASE

def test_fb_after_drops_edges_before_release():
    rise = np.concatenate([[0.5e-9, 1.0e-9], chain_edges()[0]])
    after = r.fb_after(rise, RELEASE, 34)
    assert len(after) == 34
    assert after[0] == pytest.approx(RELEASE + 60e-12 + 16 * PERIOD)


@pytest.mark.parametrize("garble", ["nan", "back", "short", "matrix"])
def test_fb_after_refuses_a_garbled_record(garble):
    rise = chain_edges()[0]
    if garble == "nan":
        rise[20] = np.nan
    elif garble == "back":
        rise[20] = rise[10]
    elif garble == "short":
        rise = rise[:32]
    else:
        rise = np.vstack([rise, rise])
    with pytest.raises(r.RaceError):
        r.fb_after(rise, RELEASE, 33)


def test_fb_after_refuses_a_nan_release():
    with pytest.raises(r.RaceError):
        r.fb_after(chain_edges()[0], float("nan"))


# REFERENCE TRAINS AND THE RULE

def test_offsets_both_sides():
    leads = r.offsets(8e-9)
    assert len(leads) == 14
    assert leads[:2] == [0.2e-9, -0.2e-9]
    assert leads[-2:] == [16e-9, -16e-9]


@pytest.mark.parametrize("period", [0.0, -1e-9, float("nan")])
def test_offsets_refuse_a_bad_period(period):
    with pytest.raises(r.RaceError):
        r.offsets(period)


def test_reference_reaches_edge_32_at_the_lead():
    after = chain_edges()[0]
    period, ref32 = r.reference(after, REF0, 0.5e-9)
    assert ref32 == pytest.approx(after[31] + 0.5e-9)
    assert REF0 + 32 * period == pytest.approx(ref32)
    assert r.rule_fast(after, ref32)
    assert not r.rule_fast(after, r.reference(after, REF0, -0.2e-9)[1])


def test_reference_refuses_edge_32_before_edge_0():
    with pytest.raises(r.RaceError):
        r.reference(chain_edges()[0], 1e-6, 0.2e-9)


# EVENTS

def test_events_are_in_time_order_per_case():
    rise, fall = chain_edges()
    after = r.fb_after(rise, RELEASE, 34)
    cases = [r.reference(after, REF0, lead) for lead in (0.2e-9, -0.2e-9)]
    lines = r.events(cases, rise, fall, RELEASE, rise[-1] + 5e-9, REF0)
    times = [int(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert len(lines) == 2 * (7 + 2 * 34 + 2 * 35)


def test_events_refuse_a_record_that_ends_before_the_sample():
    rise, fall = chain_edges()
    after = r.fb_after(rise, RELEASE, 34)
    cases = [r.reference(after, REF0, 16e-9)]
    with pytest.raises(r.RaceError):
        r.events(cases, rise, fall, RELEASE, after[32], REF0)


def test_events_refuse_hold_falling_before_edge_0():
    rise, fall = chain_edges()
    cases = [r.reference(r.fb_after(rise, RELEASE, 34), REF0, 1e-9)]
    with pytest.raises(r.RaceError):
        r.events(cases, rise, fall, REF0 - 1e-12, rise[-1] + 5e-9, REF0)


# DECISIONS

LOG = "DECISION case 0 fast 1\nDECISION case 1 fast 0\nEND lines 40 decisions 2\n"


def test_decisions_read_in_case_order():
    assert r.decisions("DECISION case 1 fast 0\nDECISION case 0 fast 1\n"
                       "END lines 40 decisions 2\n", 2) == [True, False]


@pytest.mark.parametrize("log", [
    LOG.replace("fast 1", "fast x"),
    LOG.replace("case 1", "case 0"),
    LOG.replace("END lines 40 decisions 2\n", ""),
    "ERROR line 3 unread\n" + LOG,
    LOG + "DECISION case 2 fast 1\n",
])
def test_decisions_refuse_a_garbled_log(log):
    with pytest.raises(r.RaceError):
        r.decisions(log, 2)


# RTL ON IDEAL EDGES

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_race_rtl_follows_the_rule_on_an_ideal_chain(tmp_path):
    vvp = tmp_path / "race.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_race_replay", "-o", str(vvp),
                    str(ROOT / "rtl/race.sv"), str(ROOT / "tb/tb_race_replay.sv")], check=True)
    rise, fall = chain_edges()
    after = r.fb_after(rise, RELEASE, 34)
    leads = r.offsets(after[32] - after[31])
    cases = [r.reference(after, REF0, lead) for lead in leads]
    events = tmp_path / "cases.events"
    events.write_text("\n".join(r.events(cases, rise, fall, RELEASE, rise[-1] + 15 * PERIOD, REF0)))
    log = subprocess.run(["vvp", "-n", str(vvp), f"+events={events}"], capture_output=True,
                         text=True, check=True).stdout
    assert r.decisions(log, len(cases)) == [r.rule_fast(after, ref32) for _, ref32 in cases]
