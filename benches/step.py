#!/usr/bin/env python3
import json
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import closedloop  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
from bench import ROOT, BenchError, Corner, emit, main_guard  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.loop import phase_step  # noqa: E402
from model.plant import RESET_BAND  # noqa: E402
from model.measure import step_response  # noqa: E402

T_REF = closedloop.T_REF
STEP = 100e-12
TOL = 5e-12                        # settling band of the specification's definition
EDGE = 20e-12                      # reference source edges, as the loop bench's pulse train
T_PRE = 0.24e-6                    # the step lands after this; the loop bench's runs hold
                                   # fb - ref within 5 ps from 0.2 us at tt and ss_hot
QUIET_CYCLES = 10                  # cycles before the step that must already be settled
MARGIN = 1.5                       # record after the step: the model's settling times this,
HOLD_CYCLES = 20                   # then this many cycles for step_response's end checks
COST_S_PER_NS = 2.5                # closed loop, 4 ps steps, one core (step run at tt)


# EDGE PAIRS

def edge_errors(t, v_ref, v_fb, level, t_start, t_end):
    """fb - ref edge time of every reference rising edge in [t_start, t_end].

    Each reference edge is paired with the nearest fb rising edge. A record whose reference
    edges are not evenly spaced (beyond the step), whose fb edge is missing or more than a
    quarter period away, or which pairs one fb edge twice, is refused."""
    measure.check_window(np.asarray(t, float), t_start, t_end, "edge_errors window")
    ref = measure.crossings(t, v_ref, level)
    fb = measure.crossings(t, v_fb, level)
    ref = ref[(ref >= t_start) & (ref <= t_end)]
    if ref.size < 3 or fb.size < 3:
        raise measure.MeasureError(f"edge_errors: {ref.size} ref and {fb.size} fb edges")
    period = float(np.median(np.diff(ref)))
    if np.any(abs(np.diff(ref) / period - 1) > 0.05):
        raise measure.MeasureError("edge_errors: reference edges are not periodic")
    k = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    k = np.where(abs(fb[k - 1] - ref) < abs(fb[k] - ref), k - 1, k)
    e = fb[k] - ref
    if np.any(abs(e) > period / 4):
        raise measure.MeasureError("edge_errors: an fb edge is missing or a quarter period off")
    if np.unique(k).size != k.size:
        raise measure.MeasureError("edge_errors: one fb edge paired with two reference edges")
    return ref, e


# REFERENCE WITH THE STEP

def stepped_reference(vdd, t_ref0, t_stop, k_step, step):
    """PWL source of the reference pulse train whose edges from edge k_step on come `step`
    later."""
    points = ["0 0"]
    k = 0
    while True:
        t = t_ref0 + k * T_REF + (step if k >= k_step else 0.0)
        if t > t_stop:
            break
        for time_s, level in ((t, 0), (t + EDGE, vdd), (t + T_REF / 2, vdd),
                              (t + T_REF / 2 + EDGE, 0)):
            points.append(f"{time_s:.6e} {level:g}")
        k += 1
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


# MODEL FIT

def fit_for_step(c, band, vt):
    """The fit's block measurements that the time-domain loop reads.

    The ring is measured on the transistor run's band, which phase_step holds, and on the
    power-up band, at the window's ends and middle, and on the run's band also either side of
    the predicted lock point, so the model's Kvco at lock comes from the local slope and not a
    chord across the window. The pump's charge gain comes from short pulses with node A at
    that point. The noise measurements are left out because phase_step runs without noise.
    Their arrays hold zeros so that the parameter file loads, and a note says so."""
    run = fit.Run(c)
    vdd = c.vdd
    vmid = vdd / 2 - 0.025
    v_lo, v_hi = fit.V_LO, vdd - fit.V_HI_BELOW
    p = {"corner": c.name, "vdd": vdd, "temp": c.temp, "rfac": c.rfac, "cfac": c.cfac,
         "wl": c.wl, "f_ref": fit.F_REF, "vmid": vmid, "v_lo": v_lo, "v_hi": v_hi,
         "v_quarter": v_lo + 0.25 * (v_hi - v_lo)}
    p.update(fit.filter_values(run.netlist_text, c.rfac, c.cfac))

    vtunes = [v_lo, vmid, v_hi]
    p["ring_vtune"] = vtunes
    # the plant also runs on its power-up band while the divider is held
    bands = sorted({band, RESET_BAND})
    p["ring_bands"] = bands
    p["ring_f"] = fit.ring_curves(run, vtunes, bands=bands).tolist()
    p["ring_local"] = fit.ring_local(run, [(band, vt)], v_lo, v_hi)

    p["bias_settle"] = fit.bias_settle(run)
    p["icp_up"], p["icp_dn"] = fit.pump_currents(run, vmid)
    gains, _ = fit.pump_gain(run, vt)
    p.update(gains)
    p["pfd_reset"] = fit.pfd_reset(run)
    cdac, _ = fit.cdac_charges(run, vmid)
    p.update(cdac)
    f_run = 24 * fit.F_REF
    p.update(fit.cdac_table(run, min(max(vt, v_lo), v_hi),
                            fit.cdac_word(cdac, 0.5 * (p["icp_up"] + p["icp_dn"]), f_run)))
    p["sampler_offset"] = fit.sampler_offset(run)
    p["first_division"], p["div_delay"] = fit.divider_timing(run)
    p["fb_width"] = fit.fb_pulse_width(run)

    noise_f = np.logspace(3, 9, 6 * fit.NOISE_DEC + 1)
    p["noise_f"] = noise_f.tolist()
    for key in ("ring_l_dbc", "pump_in2", "cdac_in2"):
        p[key] = [0.0] * noise_f.size
    bad = [k for k, v in p.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        raise BenchError(f"fit: not finite: {bad}")
    local = p["ring_local"][0]["vtune"]
    p["notes"] = [f"step bench: ring bands {bands} measured at "
                  f"{', '.join(f'{v:.4f}' for v in vtunes)} V and band {band} at "
                  f"{local[0]:.4f} and {local[1]:.4f} V; pump gain with node A at {vt:.4f} V; "
                  "noise not measured, its arrays hold zeros (phase_step runs without noise)"]
    return p


# TRANSISTOR STEP

def transistor_step(c, band, vt, t_after):
    """The transistor loop's response to the step, as e[n] of a stepped run less e[n] of an
    unstepped twin.

    The loop starts near lock, and the integrating capacitor's start error decays with R1 C1
    (about 0.34 us at tt), so at the step the phase still carries a slow start transient of a
    few ps, close to the settling band. Both runs carry the same transient, so their difference
    is the step's own response; the ten cycles before the step give its static offset."""
    k_step = math.ceil((T_PRE - closedloop.T_RST) / T_REF)
    f_target = 24 * closedloop.F_REF
    t_ref0 = closedloop.T_RST + closedloop.FIRST_EDGE_PERIODS / f_target
    t_source = t_ref0 + k_step * T_REF + STEP
    t_stop = t_source + t_after
    print(f"step: two transistor runs of {1e6 * t_stop:.3f} us side by side, about "
          f"{COST_S_PER_NS * t_stop * 1e9 / 60:.0f} minutes of two cores", file=sys.stderr,
          flush=True)
    jobs = [closedloop.prepare(c, name, band=band, vt0=vt, ratio_p=8, d=32, extra=(),
                               t_stop=t_stop,
                               ref_source=stepped_reference(c.vdd, t_ref0, t_stop + T_REF,
                                                            k_step, step))
            for name, step in (("step", STEP), ("step_base", 0.0))]
    runs = closedloop.two_runs(c, jobs)

    pairs = []
    for (w, _), name in zip(runs, ("step", "step_base")):
        for signal, values in w.items():
            if not np.all(np.isfinite(values)):
                raise BenchError(f"{name}: {signal} holds a NaN")
        # the R11 guard before and after the step
        closedloop.sample_guard(c, w, t_source - 20 * T_REF, t_source, f"{name} (before)")
        closedloop.sample_guard(c, w, t_source, t_stop, f"{name} (after)")
        # The record's last point is t_stop only to the printed digits of the data file
        # (one_run has checked that the run reached it), so the pairs are taken up to that point.
        t_end = min(t_stop, float(w["time"][-1]))
        pairs.append(edge_errors(w["time"], w["v(ref)"], w["v(fb)"], c.vdd / 2,
                                 t_source - 30 * T_REF, t_end))
    (t_ref, e_step), (t_base, e_base) = pairs
    n = min(t_ref.size, t_base.size)
    if n < t_ref.size - 1 or abs(t_ref[n - 1] - t_base[n - 1] - STEP) > T_REF / 4:
        raise BenchError("step: the stepped and unstepped runs do not pair cycle by cycle")
    t_ref, e_step, e_base = t_ref[:n], e_step[:n], e_base[:n]

    landed = t_ref[t_ref >= t_source]
    if landed.size == 0:
        raise BenchError("step: no reference edge after the step")
    t_step = float(landed[0])
    before = t_ref < t_step - T_REF / 2
    quiet = e_step[before][-QUIET_CYCLES:]
    if quiet.size < QUIET_CYCLES or np.ptp(quiet) > TOL:
        raise BenchError(f"step: the loop has not settled before the step (fb - ref moves "
                         f"{1e12 * np.ptp(quiet):.1f} ps over {quiet.size} cycles)")
    if np.ptp(e_step[before] - e_base[before]) > 0.1 * TOL:
        raise BenchError("step: the two runs differ before the step")
    e = e_step - e_base + np.mean(e_step[before][-QUIET_CYCLES:])
    np.savetxt(c.dir / "step_cycles.csv", np.column_stack([t_ref, e, e_step, e_base]),
               delimiter=",", header="t_ref_s,response_s,fb_minus_ref_s,unstepped_s", comments="")
    w = runs[0][0]
    vtune = float(np.interp(t_step, w["time"], w["v(xloop.vtune)"]))
    return t_ref, e, t_step, vtune, t_stop


def main():
    c = Corner()
    start = time.time()

    band, vt, *_ = closedloop.pick(c, 24 * closedloop.F_REF, refine=True)
    emit("band", band)
    emit("vtune_pred_v", vt)

    params = fit_for_step(c, band, vt)
    (c.dir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    t_model, e_model, t_step_model = phase_step(params, ratio=24.0, step=STEP, band=band)
    np.savetxt(c.dir / "step_model.csv", np.column_stack([t_model, e_model]), delimiter=",",
               header="t_ref_s,fb_minus_ref_s", comments="")
    peak_model, settle_model = step_response(t_model, e_model, t_step_model, tol=TOL)
    print(f"step: fit and model took {(time.time() - start) / 60:.1f} minutes", file=sys.stderr,
          flush=True)

    t_after = MARGIN * settle_model + HOLD_CYCLES * T_REF
    loop_start = time.time()
    t_ref, e, t_step, vtune, t_stop = transistor_step(c, band, vt, t_after)
    peak, settle = step_response(t_ref, e, t_step, tol=TOL)
    minutes = (time.time() - loop_start) / 60
    print(f"step: transistor run {1e9 * t_stop:.0f} ns took {minutes:.1f} minutes "
          f"({60 * minutes / (1e9 * t_stop):.2f} s per ns)", file=sys.stderr, flush=True)

    figures = {
        "peak_err_pct": 100 * abs(peak_model - peak) / peak,
        "settle_err_pct": 100 * abs(settle_model - settle) / settle,
        "peak_ps": 1e12 * peak,
        "peak_model_ps": 1e12 * peak_model,
        "settle_ns": 1e9 * settle,
        "settle_model_ns": 1e9 * settle_model,
        "vtune_step_v": vtune,
        "run_ns": 1e9 * t_stop,
        "run_minutes": minutes,
    }
    bad = [k for k, v in figures.items() if not math.isfinite(v)]
    if bad:
        raise BenchError(f"not finite: {bad}")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
