"""Band-search race: the transistor divider chain and retimer from release, decided by rtl/race.sv."""
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import ROOT, Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402
import race_replay  # noqa: E402
import ringcurve  # noqa: E402
import preset_level  # noqa: E402

F_TARGET = 3.0e9
N_INT = 24
LAST_EDGE = 34                   # fb edges in the record; the latest case samples half an fb
                                 # period after edge 34
T_HOLD = 1.5e-9                  # hold's register output falls here
CLOCK_TO_OUT = 30e-12            # reference edge 0 to that register's output
P0_AFTER = 8                     # tap periods from fb edge 8 to p0's fall
# Largest step: 7 ps and more stopped on "timestep too small" at the tap buffer's first stage at
# tt, and 5 ps did so at ff_cold, so a stopped run is run again with the step halved, twice at
# most. Any other failure, or a third stop, fails the bench.
STEP_MAX = 5e-12
STEP_SCALES = (1.0, 0.5, 0.25)
EDGE = 20e-12                    # bench sources

# A pin of the logic: its register output as a source, then two kit inverters (2 fins, then 5/4),
# the second driving the pin's 20 fF wire.
PIN = """V{name}_q {name}_q 0 {source}
N{name}_1p {name}_b {name}_q vdd vdd pmos_lvt nfin=2
N{name}_1n {name}_b {name}_q 0 0 nmos_lvt nfin=2
N{name}_2p {name} {name}_b vdd vdd pmos_lvt nfin=5
N{name}_2n {name} {name}_b 0 0 nmos_lvt nfin=4
Cw_{name}_b {name}_b 0 {{0.15f*cfac*wl}}
Cw_{name} {name} 0 {{20f*cfac*wl}}
"""

# The tap: an ideal pulse shaped by the ring's own tap buffer stage sizes (3/3 then 5/4 fins).
# sel = 1 samples on the falling tap edge, as the sequencer sets it at every corner.
BODY = """Vdd vdd 0 {{vdd}}
Vsrc src 0 PULSE(0 {{vdd}} 0 {edge:.3g} {edge:.3g} {high:.6g} {period:.6g})
Nt1p ts src vdd vdd pmos_lvt nfin=3
Nt1n ts src 0 0 nmos_lvt nfin=3
Nt2p tap ts vdd vdd pmos_lvt nfin=5
Nt2n tap ts 0 0 nmos_lvt nfin=4
Cts ts 0 {{0.15f*cfac*wl}}
Vsel sel 0 {{vdd}}
{pins}xd1 tap mo2 p0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 p1 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 p2 rst mo3 o3 vdd 0 div23
xd4 o3 vdd p3 rst mo4 o4 vdd 0 div23
xrt mo1 tap sel fb cap vdd 0 retime
Ctap tap 0 {{2f*cfac*wl}}
Co1 o1 0 {{1f*cfac*wl}}
Co2 o2 0 {{1f*cfac*wl}}
Co3 o3 0 {{1f*cfac*wl}}
Cm1 mo1 0 {{1f*cfac*wl}}
Cm2 mo2 0 {{1f*cfac*wl}}
Cm3 mo3 0 {{1f*cfac*wl}}
Cm4 mo4 0 {{1f*cfac*wl}}
Cfbw fb 0 {{4f*cfac*wl}}
Cfbg fb 0 {{3f*cfac}}
Ccap cap 0 {{20f*cfac*wl}}
"""


def falling(vdd, when):
    return f"PWL(0 {vdd:.4g} {when - EDGE / 2:.6e} {vdd:.4g} {when + EDGE / 2:.6e} 0)"


def band_ends(c):
    """Ring frequency of bands 0 and 31 with node A preset to vmid, the two ends of what a
    comparison can run at."""
    name = "race_vmid"
    deck = "\n".join([f"* {name}", f".include {c.header}", f".include {c.netlist}"]
                     + preset_level.circuit(c.vdd, 0, c.vdd)
                     + [".control", "op", "print v(a)", ".endc", ".end", ""])
    (c.dir / f"{name}.sp").write_text(deck)
    text = run_ngspice(c.dir, f"{name}.sp")
    found = re.findall(r"^v\(a\)\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1 or not 0 < float(found[0]) < c.vdd:
        raise BenchError(f"{name}: no node A level in the log")
    vmid = float(found[0])
    try:
        f = ringcurve.measure_points(str(c.header), str(c.netlist), str(c.dir),
                                     [(0, vmid), (31, vmid)], load="loop", vdd=c.vdd,
                                     name="race_ring", retry_points=True)
    except ringcurve.RingCurveError as exc:
        raise BenchError(f"ring: {exc}") from exc
    return vmid, f[0], f[1]


def chain(c, label, f):
    """One run of the chain from release to fb edge LAST_EDGE at tap frequency f. Returns the
    fb rising and falling edges, hold's fall at the chain and the record's end."""
    period = 1.0 / f
    spans = race_replay.divisions(N_INT, LAST_EDGE)
    t_stop = T_HOLD + (sum(spans) + 0.6 * N_INT) * period
    t_p0 = T_HOLD + (sum(spans[:8]) + P0_AFTER) * period

    pins = (PIN.format(name="rst", source=falling(c.vdd, T_HOLD))
            + PIN.format(name="p0", source=falling(c.vdd, t_p0))
            + PIN.format(name="p1", source="0")
            + PIN.format(name="p2", source="0")
            + PIN.format(name="p3", source=f"{c.vdd:.4g}"))
    body = BODY.format(edge=EDGE, high=period / 2 - EDGE, period=period, pins=pins)
    tag = f"race_{label}"
    vectors = ["v(fb)", "v(rst)", "v(p0)"]
    for attempt, scale in enumerate(STEP_SCALES):
        deck = (f"* {tag}: chain and retimer at {f / 1e9:.4f} GHz, ratio {N_INT}\n"
                f".include {c.header}\n.include {c.netlist}\n.options method=trap klu\n"
                + body + f".tran 1p {t_stop:.4e} 0 {STEP_MAX * scale:.3g} uic\n.control\nrun\n"
                f"wrdata {tag}.txt {' '.join(vectors)}\n.endc\n.end\n")
        (c.dir / f"{tag}.sp").write_text(deck)
        try:
            run_ngspice(c.dir, f"{tag}.sp", outputs=[f"{tag}.txt"])
            break
        except BenchError:
            log = c.dir / f"{tag}.log"
            stopped = "timestep too small" in log.read_text(errors="replace").lower()
            if not stopped or attempt + 1 == len(STEP_SCALES):
                raise
            log.replace(c.dir / f"{tag}.step{attempt}.log")
    emit(f"step_max_ps_{label}", STEP_MAX * scale * 1e12)
    t, (fb, rst, p0) = measure.read_wrdata(c.dir / f"{tag}.txt", ncols=len(vectors))
    if t[-1] < 0.999 * t_stop or not all(np.all(np.isfinite(v)) for v in (fb, rst, p0)):
        raise BenchError(f"{tag}: the run does not cover {t_stop:.4e} s or holds NaN")

    half = c.vdd / 2
    releases = measure.crossings(t, rst, half, rising=False)
    if len(releases) != 1:
        raise BenchError(f"{tag}: hold fell {len(releases)} times")
    release = releases[0]
    rise = measure.crossings(t, fb, half)
    fall = measure.crossings(t, fb, half, rising=False)
    try:
        after = race_replay.fb_after(rise, release, LAST_EDGE)
    except race_replay.RaceError as exc:
        raise BenchError(f"{tag}: {exc}") from exc

    # p0 must move inside the window the chain's pipeline leaves it
    p0_fall = measure.crossings(t, p0, half, rising=False)
    if len(p0_fall) != 1 or not after[7] < p0_fall[0] < after[8] - 9 * period:
        raise BenchError(f"{tag}: p0 fell at {p0_fall} s, outside fb edge 8 to 9 tap "
                         f"periods before fb edge 9 ({after[7]:.4e}, {after[8]:.4e} s)")
    return rise, fall, release, t[-1]


def replay(c, label, lines):
    """rtl/race.sv in Icarus on the events; returns its log."""
    build = c.dir / "replay"
    build.mkdir(exist_ok=True)
    vvp = build / "race.vvp"
    if not vvp.exists():
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_race_replay", "-o",
                               str(vvp), str(ROOT / "rtl/race.sv"),
                               str(ROOT / "tb/tb_race_replay.sv")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed: {done.stderr.strip()[-800:]}")
    events = build / f"{label}.events"
    events.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+events={events}"], capture_output=True,
                          text=True, cwd=build)
    (build / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exit {done.returncode}: {done.stderr.strip()[-500:]}")
    return done.stdout


def main():
    c = Corner()
    vmid, f_fast, f_slow = band_ends(c)
    emit("vmid_v", vmid)
    emit("f_band0_ghz", f_fast / 1e9)
    emit("f_band31_ghz", f_slow / 1e9)

    errors, cases = 0, 0
    for label, f in (("band31", f_slow), ("target", F_TARGET), ("band0", f_fast)):
        period = 1.0 / f
        rise, fall, release, end = chain(c, label, f)
        after = race_replay.fb_after(rise, release, LAST_EDGE)

        # the chain's divisions against the word sequence, in tap periods
        spans = np.diff(after) / period
        expected = np.array(race_replay.divisions(N_INT, LAST_EDGE)[1:])
        emit(f"first_edge_periods_{label}", (after[0] - release) / period)
        emit(f"division_error_max_periods_{label}", np.max(np.abs(spans - expected)))

        ref0 = T_HOLD - CLOCK_TO_OUT
        fb_period = after[race_replay.EDGES] - after[race_replay.EDGES - 1]
        leads = race_replay.offsets(fb_period)
        trains = [race_replay.reference(after, ref0, lead) for lead in leads]
        lines = race_replay.events(trains, rise, fall, release, end, ref0)
        fast = race_replay.decisions(replay(c, label, lines), len(trains))
        wrong = [lead for lead, (_, ref32), got in zip(leads, trains, fast)
                 if got != race_replay.rule_fast(after, ref32)]
        for lead in wrong:
            print(f"race at {label}: fb leading by {lead * 1e9:.3f} ns decided against the rule",
                  file=sys.stderr)
        emit(f"race_errors_{label}", len(wrong))
        errors += len(wrong)
        cases += len(trains)

    emit("race_errors", errors)
    emit("race_cases", cases)


if __name__ == "__main__":
    main_guard(main)
