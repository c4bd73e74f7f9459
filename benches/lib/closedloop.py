"""The closed-loop benches, `loop` (ratio 24) and `frac` (ratio 24.1), in the two-run form."""
import concurrent.futures
import json
import math
import re
import shutil
import subprocess
import sys

import numpy as np

from bench import Corner, run_ngspice, emit, BenchError, ROOT
import loopdeck
import measure
import ringcurve
import settle
import stepmodel

F_REF = loopdeck.F_REF
T_REF = loopdeck.T_REF
N_INT_WORD = 24
FRAC_WORD = 1677722                # round(0.1 * 2^24): ratio 24.1
DIV_LAT = 2                        # p written after fb edge m sets the division ending at edge
                                   # m + 2 (the chain latches p on each cell's modout rise: a
                                   # one-cycle pipeline); the residue code follows that edge
G_WORD = 16                        # CDAC gain word: x1 (the LMS preset; no LMS yet)
T_RST = 2.0e-9                     # divider reset falls (the ring has started by then)
T_RST_RTL = 20.5e-9                # the RTL's reset falls after two fb edges and two ref
                                   # falling edges (its reset is synchronous to both clocks)
FIRST_EDGE_PERIODS = 15.85         # ring periods from the reset source's fall to the first
                                   # reference source edge: the divider's first edge comes
                                   # 15.94 periods after it, less the 29 ps of the reference
                                   # driver (the loop bench at tt: first fb - ref +1.5 ps)
WINDOW = 0.5e-6                    # judged window at the end of the run
# The two-run form (settle.py): the speed bench projects 38.5 minutes for a 0.7 us transistor
# loop run at tt on these cores, and the 0.6 us runs took 46-91 minutes in the whole run of
# commit 65392b8 (doc/benches.md).
STEP = 100e-12                     # both runs' reference edges late against fb at the start
SETTLE_REF0 = 4e-9                 # first reference edge of the settling run
# Settling run: vtune on the fitted curve's lock point and the reference STEP late, then the
# judged window once the step has settled within 5 ps of its final value (settle_margin_ns;
# doc/failures.md, "Step from the loop run").
T_SETTLE = 1.2e-6
# frac: the divider counts the RTL's reset word (24) for its first divisions while the ring
# runs at 24.1, so fb starts late by the phase those divisions lose and the pump is held off
# until fb has come back to the reference. At 0.6 us lock_ppm read 50-58 at tt, the static
# offset still settling through the window (doc/failures.md, "frac settling length").
T_SETTLE_FRAC = 0.7e-6
RESET_MODULUS = 24                 # 16 + the RTL's reset word 8
RESET_DIVISIONS = 6                # divisions at the reset word before the first modulated one
TR_CYCLES = 10                     # reference cycles of the transistor run
# The transistor run's ring and dividers run free with the pump held off before the release,
# so the ring's own drift is measured in the same run and taken out of the correction. The
# free-running fb edges of the last FREE_WINDOW before the release are fitted with a
# frequency that moves linearly in time.
T_FREE = 160e-9
FREE_WINDOW = 96e-9
FB_FIRST_PERIODS = 15.94           # ring periods from the reset source's fall to fb's first edge
CAPTURE_LAG = 1e-12                # the release latch stops its clock about 1 ps after fb's edge
SIGN_FLOOR_PS = 1.0                # least correction, and least vtune move, read as a sign: well
SIGN_FLOOR_MV = 0.05               # above the free run's fit error at the release (tr_free_fit_ps)
# Integer-mode run length. The near-lock start leaves 0.1 us for settling before the judged
# window; cut from 0.7 us to keep the whole sign-off inside its time (doc/failures.md).
T_LOOP = 0.6e-6
SPUR_PERIODS = 40
POWER_PERIODS = 60
# Largest time step: 4 ps (83 a ring period), 3 ps at ff_hot; the ff_cold decks keep 4 ps
# with a tighter charge tolerance (loopdeck.CHGTOL_COLD). With 1e-18 C the tt run went through
# at 6.6 ps (50 a ring period), but its lock error and reference spur moved materially against
# the 4 ps run (doc/failures.md), so the step stays at 4 ps, also in the co-simulated frac runs.
MAXSTEP = "4p"
MAXSTEP_FF = "3p"
TR_RETRY_STEPS = ["3p", "2p"]      # the transistor run's steps after one stopped on a time step
KICK = ["Ikickp 0 xloop.ringp PWL(0 0 5p 1m 15p 1m 20p 0)",
        "Ikickn xloop.ringn 0 PWL(0 0 5p 1m 15p 1m 20p 0)"]
GUARD_FLOOR = 3e-3                 # sample guard: least node A - vtune distance allowed
T_OFF = 0.4e-6                     # frac's CDAC-off companion settling run: ripple and swing


def transistor_wanted(c, frac):
    """Whether this run's rows read the transistor run (and, in frac, the CDAC-off companion).

    They do at wire load 1 (tr_count, tr_sign, tr_start, tr_agreement, power; frac_tr_count and
    frac_tr_sign) and in the integer loop at tt with wire load 2 (tr_agreement_wl2, power_wl2).
    Every other doubled-wire run feeds lock_wl2, ref_spur_wl2, settle_before_window_wl2 and
    frac_lock_wl2, which the settling run gives, so it runs the settling run alone and leaves
    its cores to the rest of the whole sign-off."""
    return float(c.wl) == 1.0 or (not frac and c.name == "tt")


def pick(c, f_target, refine=False):
    """Band and predicted vtune at this corner from the ring's curve (band search rule).

    A coarse pass measures every fourth band at vmid (frequency falls monotonically with the
    code), the three bands nearest the target by interpolation are then measured at both ends
    and the middle of the control window, and ringcurve.pick_band chooses among them as the
    band search does (closest at vmid) and predicts vtune."""
    vmid = c.vdd / 2 - 0.025
    lo, hi = 0.15, c.vdd - 0.20
    work = c.dir / "ring"
    coarse_bands = list(range(0, 32, 4)) + [31]
    # retry_points: a point that stops on a time step (the fast bands at ff_cold) is run again
    # alone at the halved step, not the whole deck
    coarse = ringcurve.curve(c.header, c.netlist, str(work), coarse_bands, [vmid],
                             name="bands", retry_points=True)
    fc = np.array([coarse[b][1][0] for b in coarse_bands])
    # log-frequency against code, interpolated to every code (fc falls with the code)
    est = np.interp(np.arange(32), coarse_bands, np.log(fc))
    near = sorted(np.argsort(abs(est - np.log(f_target)))[:3].tolist())
    fine = ringcurve.curve(c.header, c.netlist, str(work), near, [lo, vmid, hi], name="fine",
                           retry_points=True)
    band, vt = ringcurve.pick_band(fine, f_target, vmid)
    vts, fs = fine[band]
    kvco = (fs[-1] - fs[0]) / (vts[-1] - vts[0])
    # The curve bends (|Kvco| 0.8-2.4 GHz/V over the window), so a line through the window's
    # three points misses the lock point by millivolts (5.5 mV at tt in the first whole run,
    # which left the phase settling through the judged window). With refine, the chosen band
    # is measured again 15 mV either side of the first estimate and vtune interpolated between
    # those two alone. They run 24 ns and are measured from 12 ns: the ring slows for tens of
    # ns after its start, and the short points put the loop bench's start at ss_hot 6 mV above
    # the vtune it settled at.
    if not refine:
        return band, vt, kvco, fine
    near_pts = [max(lo, vt - 0.015), min(hi, vt + 0.015)]
    scale = ringcurve.time_scale(band)   # measure_points stretches a band's run by this
    local = ringcurve.curve(c.header, c.netlist, str(work), [band], near_pts, name="local",
                            tstop=24e-9 / scale, tsettle=12e-9 / scale, retry_points=True)
    vt = ringcurve.pick_band(local, f_target, vmid)[1]
    return band, vt, kvco, fine, local


def build_cosim(c, n_int, frac):
    """Compile the fractional path for d_cosim (Icarus) into the run folder and return the
    subcircuit `frac_cosim` (ports fb ref rst p0..p3 d0..d5 vdrv) that runs it.

    The RTL's outputs hold their reset values (p = n_int - 16, d = 32) from time zero while its
    reset is high. Bridges: inputs switch at vdd/2 with 1 ps delay, d_cosim's output delay
    20 ps (a flop's clock-to-q; XSPICE defaults to 1 ns), outputs 0..vdd with 20 ps edges, each
    onto the loop through a bench driver. d_cosim connects Verilog ports in declaration order,
    inputs then outputs, each vector MSB first."""
    vvp = c.dir / "frac_top.vvp"
    rtl = [str(ROOT / "rtl" / f) for f in ("mash111.sv", "residue.sv", "frac_top.sv")]
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog not found")
    subprocess.run(["iverilog", "-g2012", "-s", "frac_top", f"-Pfrac_top.N_INT={n_int}",
                    f"-Pfrac_top.FRAC={frac}", f"-Pfrac_top.DIV_LAT={DIV_LAT}", "-o", str(vvp)]
                   + rtl, check=True)
    if not vvp.exists():
        raise BenchError("iverilog wrote no frac_top.vvp")
    vdd = c.vdd
    outs = [f"p{k}" for k in range(4)] + [f"d{k}" for k in range(6)]
    lines = [
        ".subckt frac_cosim fb ref rst " + " ".join(outs) + " vdrv",
        "afrac_in [fb ref rst] [fb_d ref_d rst_d] frac_a2d",
        "afrac_rtl [fb_d ref_d rst_d] [p3_d p2_d p1_d p0_d d5_d d4_d d3_d d2_d d1_d d0_d] frac_rtl",
        "afrac_out [" + " ".join(f"{n}_d" for n in outs) + "]",
        "+ [" + " ".join(f"{n}_s" for n in outs) + "] frac_d2a",
    ]
    lines += [f"Xdrv_{n} {n}_s {n} vdrv 0 bench_drv" for n in outs]
    lines += [
        f".model frac_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p "
        "fall_delay=1p",
        # relative to the run folder, where ngspice runs: ngspice lowercases the deck's text,
        # so an absolute path with capitals (a CI clone's mktemp folder) could not be opened
        '.model frac_rtl d_cosim simulation="ivlng" sim_args=["frac_top.vvp"] delay=20p',
        f".model frac_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p "
        "t_fall=20p",
        ".ends frac_cosim",
    ]
    return "\n".join(lines)


def prepare(c, name, *, band, vt0, ratio_p, d, extra, t_stop, sel=1, maxstep=None,
            ref_lines=None, pump_en=None, ic_extra=None, ref_delay=0.0):
    """Write one closed-loop deck; returns what finish() needs."""
    if maxstep is None:
        maxstep = MAXSTEP_FF if c.name == "ff_hot" else MAXSTEP
    ratio = N_INT_WORD + FRAC_WORD / 2 ** 24 if ratio_p is None else 16 + ratio_p
    f_target = ratio * F_REF
    # first reference edge where the divider's first edge is due after the reset falls
    t_ref0 = T_RST + FIRST_EDGE_PERIODS / f_target + ref_delay
    # The tap is held at 0 for the operating point only: a TSPC divider on a mid-level
    # AC-coupled tap has no DC solution at the cold corners. The ring starts from its own
    # operating point, pushed apart by a 20 ps current kick as in the ring bench.
    # The PFD starts idle. Its ref cell is armed (x high, ref low), but fb sits high at the
    # operating point (the retimer in reset), so the fb cell starts disarmed (x low) and arms
    # when fb first falls. With x high against a high fb, the cell set dn at t = 0 and the
    # pump ran until the first reference edge.
    ic = {"xloop.vtune": vt0, "xloop.a": vt0, "xloop.tap": 0.0,
          "xloop.xpfd.xu": c.vdd, "xloop.upb": c.vdd,
          "xloop.xpfd.xd": 0.0, "xloop.xpfd.yd": c.vdd}
    ic.update(ic_extra or {})
    extra = list(extra) + KICK
    save = ["v(outp)", "v(outn)", "i(Vdd)", "v(xloop.vtune)", "v(xloop.a)", "v(fb)", "v(ref)"]
    save += [f"v(p{k})" for k in range(4)]
    text = loopdeck.deck(c, name, band=band, p=ratio_p, d=d, g=G_WORD, sel=sel,
                         t_stop=t_stop, t_rst=T_RST, t_ref0=t_ref0, ic=ic, save=save,
                         out=f"{name}.dat", extra=extra, maxstep=maxstep,
                         ref_lines=ref_lines, pump_en=pump_en)
    loopdeck.write(c.dir, f"{name}.sp", text)
    return name, f_target, t_stop


def finish(c, job, log):
    """Check one finished run and read its waveforms."""
    name, f_target, t_stop = job
    return read_run(c, name, t_stop, log), f_target


def one_run(c, name, **kw):
    """Write, run and read one closed-loop deck."""
    job = prepare(c, name, **kw)
    log = run_ngspice(c.dir, f"{name}.sp", outputs=[f"{name}.dat"])
    return finish(c, job, log)


def two_runs(c, jobs):
    """Run two prepared decks side by side, one ngspice process (one thread) each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        logs = list(ex.map(lambda j: run_ngspice(c.dir, f"{j[0]}.sp", outputs=[f"{j[0]}.dat"]),
                           jobs))
    return [finish(c, j, lg) for j, lg in zip(jobs, logs)]


def sample_guard(c, w, t_start, t_end, name):
    """Fail a run whose node A pumps while vtune does not follow.

    While the sample switch is closed, node A and vtune share charge until they are equal, so
    in every cycle of a working loop the two meet to within the switch's residue (under 1 mV
    near lock). With the switch never closing, vtune keeps its start value while the pump walks
    node A away from it. The test takes, in each reference cycle, the least distance between
    the two and fails on the median over the window when it exceeds both 3 mV and a third of
    node A's median in-cycle swing (a locked loop with a small swing passes on the floor)."""
    t = w["time"]
    rf = measure.crossings(t, w["v(ref)"], c.vdd / 2)
    rf = rf[(rf >= t_start) & (rf <= t_end)]
    if len(rf) < 10:
        raise BenchError(f"{name}: {len(rf)} reference edges in the guard's window")
    gap, swing = [], []
    for r0, r1 in zip(rf[:-1], rf[1:]):
        m = (t >= r0) & (t < r1)
        a, vt = w["v(xloop.a)"][m], w["v(xloop.vtune)"][m]
        gap.append(float(np.min(abs(a - vt))))
        swing.append(float(np.ptp(a)))
    gap, swing = float(np.median(gap)), float(np.median(swing))
    if gap > max(GUARD_FLOOR, swing / 3):
        raise BenchError(f"{name}: vtune does not follow node A (median least distance "
                         f"{1e3 * gap:.1f} mV a cycle, node-A swing {1e3 * swing:.1f} mV): "
                         "the sample switch does not close")
    return gap, swing


def reference_shape(c, w, t_start, t_end):
    """10-90 % rise time and duty of the driven reference at the loop's input."""
    t, v = w["time"], w["v(ref)"]
    lo = measure.crossings(t, v, 0.1 * c.vdd)
    hi = measure.crossings(t, v, 0.9 * c.vdd)
    up = measure.crossings(t, v, 0.5 * c.vdd)
    down = measure.crossings(t, v, 0.5 * c.vdd, rising=False)
    lo, up = lo[(lo >= t_start) & (lo <= t_end)], up[(up >= t_start) & (up <= t_end)]
    rise = [hi[np.searchsorted(hi, x)] - x for x in lo if np.searchsorted(hi, x) < len(hi)]
    high = [down[np.searchsorted(down, x)] - x for x in up[:-1]]
    if not rise or not high:
        raise BenchError("no reference edges to measure")
    return 1e12 * float(np.mean(rise)), 100 * float(np.mean(high)) / T_REF


def filter_figures(w, t0, t_end):
    """vtune ripple, node A's in-cycle swing and mean vtune from t0 to t_end."""
    t = w["time"]
    return {"vtune_ripple_mv": 1e3 * measure.ripple_pp(t, w["v(xloop.vtune)"], t0, t_end),
            "node_a_swing_mv": 1e3 * measure.in_cycle_swing(t, w["v(xloop.a)"], T_REF, t0,
                                                            t_end),
            "vtune_final_v": float(np.mean(w["v(xloop.vtune)"][t >= t0]))}


def save_trace(c, w, name):
    """A small per-reference-cycle record (fb - ref offset, vtune) for the docs' plots."""
    t = w["time"]
    fb = measure.crossings(t, w["v(fb)"], c.vdd / 2)
    rf = measure.crossings(t, w["v(ref)"], c.vdd / 2)
    rows = []
    for r in rf:
        if len(fb):
            k = np.argmin(abs(fb - r))
            rows.append((r, fb[k] - r, float(np.interp(r, t, w["v(xloop.vtune)"]))))
    np.savetxt(c.dir / f"{name}_cycles.csv", np.array(rows), delimiter=",",
               header="t_ref_s,fb_minus_ref_s,vtune_v", comments="")


def settle_figures(c, w, f_target, nmod=None, window=WINDOW, name="settle"):
    """Figures of the settling run: the output is the behavioural block's phase (settle.py)."""
    t = w["time"]
    t_end = t[-1]
    sample_guard(c, w, t_end - window, t_end, name)
    phase = settle.output_phase(w, nmod)
    edges = settle.output_edges(t, phase)
    out = {}
    out["lock_ppm"] = measure.lock_ppm(edges, f_target, t_end - window, t_end)
    t0 = t_end - SPUR_PERIODS * T_REF
    f0 = measure.mean_frequency(edges, t0, t_end, f_expected=f_target)
    tu, vu = settle.output_wave(t, phase, t0, t_end)
    out["ref_spur_dbc"] = measure.spur_dbc(tu, vu, f0, F_REF, t0, t_end)
    out["ref_spur_floor_dbc"] = measure.spur_floor_dbc(tu, vu, f0, F_REF, t0, t_end)
    out.update(filter_figures(w, t0, t_end))
    fb = measure.crossings(t, w["v(fb)"], c.vdd / 2)
    rf = measure.crossings(t, w["v(ref)"], c.vdd / 2)
    rf = rf[rf >= t_end - window]
    if len(rf) < window * F_REF - 2 or len(fb) < 2:
        raise BenchError(f"{name}: {len(rf)} reference and {len(fb)} fb edges in the window")
    e = fb_minus_ref(fb, rf)
    out["fb_offset_ps"] = 1e12 * float(np.mean(e))
    out["fb_offset_pp_ps"] = 1e12 * float(np.ptp(e))
    # the fb - ref offset's drift over the judged window, from a line through e[n]
    out["lock_drift_ps"] = 1e12 * float(np.polyfit(rf - rf[0], e, 1)[0]) * (rf[-1] - rf[0])
    out["ref_edge_ps"], out["ref_duty_pct"] = reference_shape(c, w, t_end - window, t_end)
    return out


def first_offset(c, band, vt, fit, ratio, t_ref0):
    """fb - ref at the first reference edge of the settling deck started with fb's edge
    placed on the reference source's, from its first ns."""
    name = "start_offset"
    t_stop = t_ref0 + 0.5e-9
    loopdeck.write(c.dir, f"{name}.sp", settle.deck(
        c, name, band=band, vt0=vt, fit=fit, ratio=ratio, p=8, d=32, g=G_WORD,
        t_stop=t_stop, t_ref0=t_ref0, save=["v(ref)", "v(fb)"], out=f"{name}.dat",
        t_fb0=t_ref0))
    run_ngspice(c.dir, f"{name}.sp", outputs=[f"{name}.dat"])
    w = read_run(c, name, t_stop, "")
    rf = measure.crossings(w["time"], w["v(ref)"], c.vdd / 2)
    rf = rf[rf >= t_ref0 - T_REF / 4]
    fb = measure.crossings(w["time"], w["v(fb)"], c.vdd / 2)
    fb = fb[fb >= t_ref0 - T_REF / 4]
    if rf.size != 1 or fb.size != 1 or abs(fb[0] - rf[0]) > 0.2e-9:
        raise BenchError(f"{name}: {rf.size} reference and {fb.size} fb edges near the first")
    offset = float(fb[0] - rf[0])
    emit("start_offset_ps", 1e12 * offset)
    return offset


def start_edges(c, w, t_ref0):
    """fb - ref of every reference edge of the settling run from its first, where the step
    lands; a pair more than a quarter period apart is refused."""
    t = w["time"]
    rf = measure.crossings(t, w["v(ref)"], c.vdd / 2)
    rf = rf[rf >= t_ref0 - T_REF / 4]
    fb = measure.crossings(t, w["v(fb)"], c.vdd / 2)
    if rf.size < 60 or fb.size < 60:
        raise BenchError(f"step: {rf.size} reference and {fb.size} fb edges")
    e = fb_minus_ref(fb, rf)
    if np.any(abs(e) > T_REF / 4):
        raise BenchError("step: an fb edge is missing or a quarter period off its reference")
    return rf, e


def driver_delay(c):
    """Delay of the bench's reference driver into the loop's reference input (its wire, the
    PFD and the sampler), from the ideal source's mid-level crossing to the driven node's."""
    name = "ref_driver"
    wire = re.search(r"^Cw_ref ref vss (\S+)", loopdeck.LOOP_NETLIST.read_text(), re.M)
    if wire is None:
        raise BenchError(f"no Cw_ref in {loopdeck.LOOP_NETLIST}")
    vdd, t0 = c.vdd, 0.5e-9
    t_stop = t0 + 0.4e-9
    lines = ["* bench driver into the loop's reference input", f".include {c.header}",
             f".include {c.netlist}", f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}", loopdeck.DRIVER]
    lines += loopdeck.smooth_reference(vdd, t0)
    lines += ["Vlow low 0 0", "Xpfd ref low low up upb dn dnb win vdd 0 pfd",
              "Xbb ref low early vdd 0 bbpd", f"Cw_ref ref 0 {wire.group(1)}"]
    lines += loopdeck.analysis("", "1p", t_stop, "1p", f"{name}.dat", ["v(ref_s)", "v(ref)"])
    loopdeck.write(c.dir, f"{name}.sp", "\n".join(lines) + "\n")
    run_ngspice(c.dir, f"{name}.sp", outputs=[f"{name}.dat"])
    w = read_run(c, name, t_stop, "")
    source = measure.crossings(w["time"], w["v(ref_s)"], vdd / 2)
    driven = measure.crossings(w["time"], w["v(ref)"], vdd / 2)
    if source.size != 1 or driven.size != 1:
        raise BenchError(f"{name}: {source.size} source and {driven.size} driven edges")
    return float(driven[0] - source[0])


def release_time(f_target, t_free=T_FREE):
    """Half a reference period before the first fb edge due after t_free of free running."""
    first = T_RST + FB_FIRST_PERIODS / f_target
    n = math.ceil((T_RST + t_free + T_REF / 2 - first) / T_REF)
    return first + n * T_REF - T_REF / 2


def released_reference(vdd, t_arm, lead):
    """The transistor run's reference: low until fb's first rising edge after t_arm, then a
    square whose first rising edge comes `lead` after that fb edge.

    A latch (rel) is set by fb's edge once armed and stops a clock node (tclk, 1 V a ns) that
    follows the time until then, so the square's phase is taken from fb's own edge and the
    step at the PFD does not rest on the free-running ring's predicted frequency. The latch
    holds itself at 1 against the simulator's shunt conductance: without that term rel sagged
    and tclk crept on, 3 ps a reference period at tt."""
    w = 2 * math.pi * F_REF
    eps = w * loopdeck.REF_EDGE / 2.197
    return [
        f"Varm arm 0 PWL(0 0 {t_arm:.6e} 0 {t_arm + 2e-12:.6e} 1)",
        f"Brel 0 rel I=1e-3*(v(arm)*0.5*(1+tanh((v(fb)-{vdd / 2:.4f})/0.01))"
        "+0.5*(1+tanh((v(rel)-0.5)/0.02)))*(1-v(rel))",
        "Crel rel 0 1f",
        "Bclock 0 tclk I=u(time)*(1-v(rel))",
        "Cclock tclk 0 1n",
        f"Bref ref_s 0 V={vdd}*0.5*(1+tanh(sin({w:.9e}*(time-v(tclk)*1e-9-{lead:.6e}))"
        f"/{eps:.5e}))",
        "Xdrv_ref ref_s ref vdrv 0 bench_drv"]


def free_run(fb, t_release):
    """Fit of the free-running fb edges in the FREE_WINDOW before the release edge: edge time
    against its index from the release edge (0), a frequency that moves linearly in time."""
    edges = fb[(fb >= t_release - FREE_WINDOW) & (fb < t_release - T_REF / 2)]
    if edges.size < round(FREE_WINDOW / T_REF) - 1:
        raise BenchError(f"free run: {edges.size} fb edges in the {1e9 * FREE_WINDOW:.0f} ns "
                         "before the release")
    k = np.arange(-edges.size, 0)
    if np.any(abs(np.diff(edges) - T_REF) > T_REF / 4):
        raise BenchError("free run: an fb period more than a quarter off the reference's")
    return np.polyfit(k, edges, 2)


def fb_minus_ref(fb, rf):
    """fb - ref of each reference edge against its nearest fb edge."""
    return np.array([fb[np.argmin(abs(fb - r))] - r for r in rf])


def cycle_figures(c, w, ratio, f_target, kvco, t_ref0, name="cycles", free=False):
    """The transistor run's ten reference cycles: counts and the correction.

    ratio: the division count (int), or None to take each division's count from the
    modulator's word at the divider's pins (16 + p held at the fb edge that starts the
    division, the chain's one-division latch). The fb - ref offsets are taken less the part
    that the counts themselves move (each division's count minus the mean ratio, in output
    periods), so in fractional mode the correction is read as in integer mode.

    free: the ring ran free before the release edge (the fb edge of the first reference
    edge). The correction and the vtune move are then taken net of the free-running fb
    edges' fit and vtune's own slope over the same window, extrapolated over the cycles."""
    t = w["time"]
    vdd = c.vdd
    rf = measure.crossings(t, w["v(ref)"], vdd / 2)
    rf = rf[rf >= t_ref0 - T_REF / 4]
    fb = measure.crossings(t, w["v(fb)"], vdd / 2)
    out_edges = measure.crossings(t, w["v(outp)"] - w["v(outn)"], 0.0)
    if len(rf) < TR_CYCLES:
        raise BenchError(f"{name}: {len(rf)} reference edges, {TR_CYCLES} expected")
    rf = rf[:TR_CYCLES]
    errors, pairs = 0, []
    for r in rf:
        near = fb[(fb >= r - T_REF / 2) & (fb < r + T_REF / 2)]
        if len(near) != 1:
            errors += 1
            continue
        pairs.append((r, near[0]))
    if len(pairs) < 2:
        raise BenchError(f"{name}: fewer than two reference cycles with one fb edge")
    mean_ratio = f_target / F_REF
    drift, e, n = 0.0, [], 0
    for k, (r, f_edge) in enumerate(pairs):
        if k:
            f_a = pairs[k - 1][1]
            if ratio is None:
                p = sum(int(np.interp(f_a - 1e-12, t, w[f"v(p{b})"]) > vdd / 2) << b
                        for b in range(4))
                expect = 16 + p
            else:
                expect = ratio
            count = int(np.sum((out_edges >= f_a) & (out_edges < f_edge)))
            if count != expect:
                errors += 1
            n += 1
            drift += (count - mean_ratio) / f_target
        e.append(f_edge - r - drift)
    if n < TR_CYCLES - 1:
        errors += TR_CYCLES - 1 - n
    vt = w["v(xloop.vtune)"]
    dv = float(np.interp(pairs[-1][0], t, vt) - np.interp(pairs[0][0], t, vt))
    correction = e[-1] - e[0]
    out = {"tr_count_errors": errors,
           "tr_offset_first_ps": 1e12 * e[0], "tr_offset_last_ps": 1e12 * e[-1],
           "tr_correction_ps": 1e12 * correction, "tr_vtune_move_mv": 1e3 * dv}
    if free:
        if pairs[0][0] != rf[0]:
            raise BenchError(f"{name}: the first reference edge has no single fb edge")
        release = pairs[0][1]
        fit = free_run(fb, release)
        if len(pairs) != TR_CYCLES:
            raise BenchError(f"{name}: {TR_CYCLES - len(pairs)} reference cycles without one fb "
                             "edge; the drift's share needs every cycle")
        cycles = np.arange(TR_CYCLES)
        period = np.polyval(np.polyder(fit), [-round(FREE_WINDOW / T_REF), 0])
        # While the PFD is held, vtune sags on the hold capacitor alone and the ring follows
        # it. In the loop vtune is sampled from node A every cycle, so the sag does not go on:
        # its share is taken out of the extrapolated drift, and vtune's move is not corrected.
        window = (t >= release - FREE_WINDOW) & (t < release - T_REF / 2)
        slope = np.polyfit(t[window], vt[window], 1)[0]
        sag = -kvco * slope * T_REF ** 2 / f_target * cycles ** 2 / 2
        drift_cycles = np.polyval(fit, cycles) - np.polyval(fit, 0) - cycles * T_REF - sag
        own = drift_cycles[-1]
        correction -= own
        out.update({
            "tr_free_ppm": 1e6 * (T_REF / period[1] - 1),
            "tr_free_drift_ppm": 1e6 * (T_REF / period[1] - T_REF / period[0]),
            "tr_free_fit_ps": 1e12 * (release - np.polyval(fit, 0)),
            "tr_vtune_sag_mv_per_us": 1e-3 * slope, "tr_sag_ps": 1e12 * sag[-1],
            "tr_drift_ps": 1e12 * own, "tr_net_correction_ps": 1e12 * correction})
    # the reference is late, so fb must fall back to it: the offset rises and the ring slows
    # (vtune moves against the sign of the ring's gain); a move within the reading's own
    # error has no sign
    out["tr_wrong_sign"] = int(not (correction > SIGN_FLOOR_PS * 1e-12
                                    and -dv * math.copysign(1, kvco) > SIGN_FLOOR_MV * 1e-3))
    out["power_mw"] = 1e3 * measure.mean_power(t, w["i(Vdd)"], vdd, rf[1], rf[-1])
    return out, (correction, dv, drift_cycles if free else None)


def drift_response(e, vtune, final, drift):
    """The loop's own answer, over the ten cycles, to the phase that the free-running ring's
    drift adds to fb - ref, from the settling run's response to its start step: each cycle's
    drift increment is a small step of the phase error, which the loop answers with the step
    response scaled to it (a linear loop). e, vtune: the settling run's fb - ref and vtune at
    its reference edges from the step; final: its final offset; drift: the drift's share of
    the transistor run's fb - ref at each of its ten cycles. Returns the added correction and
    vtune move."""
    if len(e) < TR_CYCLES or len(vtune) < TR_CYCLES or len(drift) != TR_CYCLES:
        raise BenchError("drift answer: fewer than ten cycles in a record")
    values = np.concatenate([e[:TR_CYCLES], vtune[:TR_CYCLES], drift, [final]])
    if not np.all(np.isfinite(values)):
        raise BenchError("drift answer: a NaN in the records")
    step = e[0] - final
    if abs(step) < STEP / 2:
        raise BenchError(f"drift answer: the settling run's step is {1e12 * step:.1f} ps")
    unit_e = (e[:TR_CYCLES] - e[0]) / step
    unit_v = (vtune[:TR_CYCLES] - vtune[0]) / step
    rise = np.diff(drift)
    last = TR_CYCLES - 1
    added_e = sum(rise[j - 1] * unit_e[last - j] for j in range(1, TR_CYCLES))
    added_v = sum(rise[j - 1] * unit_v[last - j] for j in range(1, TR_CYCLES))
    return float(added_e), float(added_v)


def read_run(c, name, t_stop, log):
    """The waveforms of a finished run, refused if the co-simulation did not load or the
    transient ended early."""
    for bad in ("Unable to open input file", "mismatched XSPICE"):
        if bad in log:
            raise BenchError(f"{name}: co-simulation did not load ({bad})")
    w = measure.read_table(c.dir / f"{name}.dat")
    if w["time"][-1] < t_stop * 0.999:
        raise BenchError(f"{name}: transient ended at {w['time'][-1]:.4e} s of {t_stop:.4e} s")
    return w


def reset_divisions(c, w, name):
    """Refuse a fractional settling run whose first RESET_DIVISIONS divisions were not at the
    reset modulus, or whose modulus never left it: its start would be off the reference."""
    t, n = w["time"], w["v(nmod)"]
    fb = measure.crossings(t, w["v(fb)"], c.vdd / 2)
    if fb.size < RESET_DIVISIONS + 2:
        raise BenchError(f"{name}: {fb.size} fb edges")
    held = n[t < fb[RESET_DIVISIONS] - 50e-12]
    if np.any(abs(held - RESET_MODULUS) > 0.1):
        raise BenchError(f"{name}: the modulus left {RESET_MODULUS} before fb edge "
                         f"{RESET_DIVISIONS}")
    if not np.any(abs(n[t > fb[RESET_DIVISIONS]] - RESET_MODULUS) > 0.1):
        raise BenchError(f"{name}: the modulus never left {RESET_MODULUS}")


def nmod_latch(vdd):
    """Divider modulus for the settling run in fractional mode: 16 + p, p latched from the
    divider's pins at each fb rising edge (the value the chain latched one division earlier),
    starting at the RTL's reset word 8."""
    lines = ["alat_in [p0 p1 p2 p3 fb zero_a] [pd0 pd1 pd2 pd3 fbd zero_d] lat_a2d",
             "Vzero zero_a 0 0"]
    for k in range(4):
        model = "lat_ff1" if k == 3 else "lat_ff0"
        lines.append(f"alat{k} pd{k} fbd zero_d zero_d q{k} qn{k} {model}")
    lines += [
        "alat_out [q0 q1 q2 q3] [qa0 qa1 qa2 qa3] lat_d2a",
        "Bnmod nmod 0 V=16+v(qa0)+2*v(qa1)+4*v(qa2)+8*v(qa3)",
        f".model lat_a2d adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p "
        "fall_delay=1p",
        ".model lat_ff0 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
        "fall_delay=1p ic=0",
        ".model lat_ff1 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
        "fall_delay=1p ic=1",
        ".model lat_d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p",
    ]
    return lines


def run(mode):
    """The two-run form: the settling run (behavioural ring and dividers, settle.py) and ten
    reference cycles of the whole transistor loop, side by side."""
    c = Corner()
    frac = mode == "frac"
    if mode not in ("integer", "frac"):
        raise BenchError(f"unknown mode {mode}")
    ratio = N_INT_WORD + FRAC_WORD / 2 ** 24 if frac else 24
    f_target = ratio * F_REF
    band, vt, kvco, fine, local = pick(c, f_target, refine=True)
    fit = settle.curve_fit(fine[band], local[band], vt)
    vt = settle.lock_vtune(fit, f_target)
    emit("band", band)
    emit("vtune_pred_v", vt)
    emit("kvco_mhz_per_v", kvco / 1e6)
    emit("kvco_local_mhz_per_v", fit[1] / 1e6)

    # settling run: fb's first edge on the first reference edge, vtune at the predicted point
    t_ref0 = SETTLE_REF0
    step_fit = None
    if not frac and stepmodel.wanted(c):
        step_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        step_fit = step_pool.submit(stepmodel.params, c, band, vt, fine, local)
    save = ["v(phx)", "v(phy)", "v(nmod)", "v(xloop.vtune)", "v(xloop.a)", "v(fb)", "v(ref)"]

    # The phase error to settle: in integer mode fb STEP ahead of the reference at its first
    # edge. In frac the modulator's first divisions move fb by hundreds of ps, and the pump's
    # up/dn gains, unequal over those excursions, move the static phase offset, which the loop
    # then settles (lock_drift_ps), so fb comes back onto the reference at the first compared
    # edge instead.
    start = {"t_fb0": t_ref0 - STEP}
    if not frac:
        # fb is placed STEP ahead of the reference as the PFD sees them (the reference comes
        # through its driver), from the first edges of the same deck started aligned
        start["t_fb0"] = t_ref0 - first_offset(c, band, vt, fit, ratio, t_ref0) - STEP
    if frac:
        slip = RESET_DIVISIONS * (T_REF - RESET_MODULUS / settle.frequency(fit, vt))
        start = {"t_fb0": t_ref0 + slip, "start_modulus": RESET_MODULUS,
                 "t_en": t_ref0 + (RESET_DIVISIONS - 0.25) * T_REF}

    def settle_job(name, extra, t_stop, d, nmod_src):
        def job():
            first = settle.MAXSTEP_FF_COLD if c.name == "ff_cold" else settle.MAXSTEP
            steps = [(first, None), (settle.MAXSTEP_RETRY, None)]
            if not frac:     # the co-simulated runs keep their steps (not tried larger)
                steps.insert(0, (settle.FAST_STEP, settle.FAST_TOLERANCE))
            for k, (maxstep, tolerance) in enumerate(steps):
                loopdeck.write(c.dir, f"{name}.sp", settle.deck(
                    c, name, band=band, vt0=vt, fit=fit, ratio=ratio, p=None if frac else 8,
                    d=d, g=G_WORD, t_stop=t_stop, t_ref0=t_ref0, save=save,
                    out=f"{name}.dat", extra=extra, nmod_source=nmod_src, maxstep=maxstep,
                    tolerance=tolerance, **start))
                try:
                    return run_ngspice(c.dir, f"{name}.sp", outputs=[f"{name}.dat"])
                except BenchError as exc:
                    if "timestep too small" not in str(exc).lower() or k + 1 == len(steps):
                        raise
                    (c.dir / f"{name}.log").rename(c.dir / f"{name}.log.step{k}")
        return job

    name_s, name_off = f"{mode}_settle", f"{mode}_settle_cdac_off"
    t_settle = T_SETTLE_FRAC if frac else T_SETTLE
    if frac:
        cosim = build_cosim(c, N_INT_WORD, FRAC_WORD)
        xfrac = "xfrac fb ref rst_rtl p0 p1 p2 p3 {} vdrv frac_cosim"
        codes = " ".join(f"d{k}" for k in range(6))

        def rtl_reset(t):
            return f"Vrstr rst_rtl 0 PWL(0 {c.vdd} {t:.4e} {c.vdd} {t + 20e-12:.4e} 0)"

        rst_settle = rtl_reset(t_ref0 + 1.5 * T_REF)
        jobs = {name_s: settle_job(name_s, [cosim, rst_settle, xfrac.format(codes)],
                                   t_settle, None, nmod_latch(c.vdd))}
        # R7's companion: the modulator still steps the divider, its code outputs go to dummy
        # nodes and the CDAC sits at code 32
        off = [cosim, rst_settle, xfrac.format(" ".join(f"dx{k}" for k in range(6)))]
        off += [f"Cx{k} dx{k} 0 {{20f*cfac*wl}}" for k in range(6)]
        jobs[name_off] = settle_job(name_off, off, T_OFF, 32, nmod_latch(c.vdd))
        xt = [cosim, rtl_reset(T_RST_RTL), xfrac.format(codes)]
    else:
        jobs = {name_s: settle_job(name_s, [], t_settle, 32, None)}
        xt = []

    # ten cycles of the transistor loop, the reference late by the step
    name_t = f"{mode}_cycles"
    if frac:
        t_ref_tr = T_RST + FIRST_EDGE_PERIODS / f_target + STEP
        deck_t = dict(ratio_p=None, d=None, extra=xt, ref_delay=STEP,
                      t_stop=t_ref_tr + (TR_CYCLES - 0.5) * T_REF)
    else:
        # free running with the PFD held in reset, then released on fb's next edge with the
        # reference STEP late at the PFD
        delay = driver_delay(c)
        emit("ref_driver_ps", 1e12 * delay)
        t_ref_tr = release_time(f_target)
        deck_t = dict(ratio_p=8, d=32, extra=[], t_stop=t_ref_tr + (TR_CYCLES + 0.5) * T_REF,
                      ref_lines=released_reference(c.vdd, t_ref_tr, STEP - delay - CAPTURE_LAG),
                      pump_en=f"PWL(0 0 {t_ref_tr:.6e} 0 {t_ref_tr + 20e-12:.6e} {c.vdd})",
                      ic_extra={"rel": 0.0, "tclk": 0.0})

    def transistor_job():
        # a run that stops on a time step (an fb edge at ff_cold on the free run) is run again
        # whole at the next smaller step
        first = MAXSTEP_FF if c.name == "ff_hot" else MAXSTEP
        steps = [first] + [step for step in TR_RETRY_STEPS if step != first]
        for k, maxstep in enumerate(steps):
            job = prepare(c, name_t, band=band, vt0=vt, maxstep=maxstep, **deck_t)
            try:
                return job, run_ngspice(c.dir, f"{name_t}.sp", outputs=[f"{name_t}.dat"])
            except BenchError as exc:
                if "timestep too small" not in str(exc).lower() or k == len(steps) - 1:
                    raise
                (c.dir / f"{name_t}.log").rename(c.dir / f"{name_t}.log.step{k}")

    with_tr = transistor_wanted(c, frac)
    if not with_tr:
        print(f"{mode}: {c.name} at wire load {c.wl:g}: no row reads the transistor run or the "
              "CDAC-off companion here; the settling run alone", file=sys.stderr, flush=True)
        jobs.pop(name_off, None)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs) + 1) as ex:
        futures = {n: ex.submit(j) for n, j in jobs.items()}
        fut_t = ex.submit(transistor_job) if with_tr else None
        logs = {n: f.result() for n, f in futures.items()}
        job, log_t = fut_t.result() if with_tr else (None, None)

    w = read_run(c, name_s, t_settle, logs[name_s])
    if frac:
        reset_divisions(c, w, name_s)
    f = settle_figures(c, w, f_target, nmod=None if frac else ratio, name=name_s)
    if not frac:
        # the step at the first reference edge: its settling, and the judged window after it
        t_ref, e = start_edges(c, w, t_ref0)
        try:
            response = stepmodel.start_step_response(t_ref, e, tol=stepmodel.TOL)
        except stepmodel.MeasureError as exc:
            raise BenchError(f"{name_s}: {exc}") from exc
        settled = response[1]
        f["phase_settle_ns"] = 1e9 * settled
        f["settle_margin_ns"] = 1e9 * (t_settle - WINDOW - t_ref0 - settled)
    for k, v in f.items():
        emit(k, v)
    save_trace(c, w, name_s)
    if step_fit is not None:
        p = step_fit.result()
        step_pool.shutdown()
        (c.dir / "step_params.json").write_text(json.dumps(p, indent=1) + "\n")
        figures, (t_m, e_m, t_step_m) = stepmodel.compare(p, band, t_ref, e, response)
        np.savetxt(c.dir / "step_model.csv", np.column_stack([t_m - t_step_m, e_m]),
                   delimiter=",", header="t_from_step_s,fb_minus_ref_s", comments="")
        for k, v in figures.items():
            emit(k, v)
    if not with_tr:
        return
    wt, _ = finish(c, job, log_t)
    figures, (correction, dv, drift) = cycle_figures(
        c, wt, None if frac else ratio, f_target, kvco, t_ref_tr, name=name_t, free=not frac)
    for k, v in figures.items():
        emit(k, v)
    if not frac:
        # the same cycles of the settling run, from the same start, with the loop's answer to
        # the transistor ring's drift added
        vt_s = np.interp(t_ref, w["time"], w["v(xloop.vtune)"])
        last = TR_CYCLES - 1
        corr_s, dv_s = e[last] - e[0], vt_s[last] - vt_s[0]
        added_e, added_v = drift_response(e, vt_s, 1e-12 * f["fb_offset_ps"], drift)
        expect_e, expect_v = corr_s + added_e, dv_s + added_v
        if not (expect_e > SIGN_FLOOR_PS * 1e-12 and abs(expect_v) > SIGN_FLOOR_MV * 1e-3):
            raise BenchError(f"{name_s}: the settling run corrects {1e12 * expect_e:.2f} ps and "
                             f"moves vtune {1e3 * expect_v:.3f} mV over ten cycles")
        errors = {"tr_correction_err_pct": 100 * (correction / expect_e - 1),
                  "tr_vtune_err_pct": 100 * (dv / expect_v - 1)}
        emit("settle_correction_ps", 1e12 * corr_s)
        emit("settle_vtune_move_mv", 1e3 * dv_s)
        emit("drift_answer_ps", 1e12 * added_e)
        emit("drift_answer_mv", 1e3 * added_v)
        for k, v in errors.items():
            emit(k, v)
        emit("tr_agreement_pct", max(abs(v) for v in errors.values()))
    if frac:
        w2 = read_run(c, name_off, T_OFF, logs[name_off])
        reset_divisions(c, w2, name_off)
        save_trace(c, w2, name_off)
        f2 = settle_figures(c, w2, f_target, window=T_OFF - 0.1e-6, name=name_off)
        for k in ("lock_ppm", "vtune_ripple_mv", "node_a_swing_mv", "fb_offset_pp_ps"):
            emit("cdac_off_" + k, f2[k])
