"""The whole transistor loop at one corner (`make loop-transistor`, outside the sign-off).

Every block is transistors: the ring, CML buffer, divider chain and retimer too, with no
behavioural part. The run starts from the preset codes (the band that the band search rule
picks at this corner, division 24, CDAC code 32, gain word x1) and voltages (node A and vtune at
the lock point predicted from the ring's local points, as the settling run starts). The ring
and dividers run free for a few reference periods with the pump held off, then the reference is
released on fb's own edge 100 ps late at the PFD (the ten-cycle run's release, closedloop.py),
and the loop runs until it has settled and then over the judged 0.5 us window.

Printed, and written to loop_transistor.json in the run folder for doc/loop_transistor.md:
the start offset, the step's peak and settling (5 ps band), lock, the reference spur from the
CML output, the fb - ref offset and its drift over the window, vtune's ripple, the divisions
that did not count 24, power, and the minutes of the transistor run."""
import json
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, emit, main_guard, run_ngspice  # noqa: E402
import closedloop as cl  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402
import stepmodel  # noqa: E402

RATIO = 24
T_FREE = 24e-9          # free running before the release: the divider's reset and the release
                        # latch's arming only (the ring's start-up drift is the osc bench's row)
# After the release: the step settles in 600 ns at tt and takes longer at the slow corners,
# whose ring starts further off its target (1 us runs of commit 71478d5), then the judged
# window. A run that has not settled before its window is recorded as such.
T_AFTER = 1.8e-6
NAME = "whole"


def main():
    c = Corner()
    f_target = RATIO * cl.F_REF
    band, vt, kvco, fine, local = cl.pick(c, f_target, refine=True)
    fit = settle.curve_fit(fine[band], local[band], vt)
    vt = settle.lock_vtune(fit, f_target)
    delay = cl.driver_delay(c)
    t_rel = cl.release_time(f_target, T_FREE)
    t_stop = t_rel + T_AFTER
    record = {"corner": c.name, "band": band, "vtune_pred_v": vt, "ref_driver_ps": 1e12 * delay,
              "t_stop_us": 1e6 * t_stop}
    for k in ("band", "vtune_pred_v", "ref_driver_ps"):
        emit(k, record[k])
    deck = dict(band=band, vt0=vt, ratio_p=RATIO - 16, d=32, extra=[], t_stop=t_stop,
                ref_lines=cl.released_reference(c.vdd, t_rel, cl.STEP - delay - cl.CAPTURE_LAG),
                pump_en=f"PWL(0 0 {t_rel:.6e} 0 {t_rel + 20e-12:.6e} {c.vdd})",
                ic_extra={"rel": 0.0, "tclk": 0.0})
    # ff_cold: the 3 ps run stopped on a time step at fb after 503 ns
    first = {"ff_hot": cl.MAXSTEP_FF, "ff_cold": "2p"}.get(c.name, cl.MAXSTEP)
    steps = [first] + [s for s in cl.TR_RETRY_STEPS if float(s[:-1]) < float(first[:-1])]
    begin = time.monotonic()
    for k, maxstep in enumerate(steps):
        job = cl.prepare(c, NAME, maxstep=maxstep, **deck)
        try:
            log = run_ngspice(c.dir, f"{NAME}.sp", outputs=[f"{NAME}.dat"])
            break
        except BenchError as exc:
            if "timestep too small" not in str(exc).lower() or k == len(steps) - 1:
                record["run_minutes"] = (time.monotonic() - begin) / 60
                record["failure"] = str(exc)[:300]
                write(c, record)
                raise
            (c.dir / f"{NAME}.log").rename(c.dir / f"{NAME}.log.step{k}")
    record["run_minutes"] = (time.monotonic() - begin) / 60
    record["maxstep"] = maxstep
    try:
        w, _ = cl.finish(c, job, log)
        record.update(figures(c, w, f_target, t_rel))
    except Exception as exc:  # noqa: BLE001 - a figure that cannot be read fails the run
        record["failure"] = str(exc)[:300]
        write(c, record)
        raise BenchError(str(exc)) from exc
    write(c, record)
    for k, v in record.items():
        if isinstance(v, (int, float)) and k not in ("band", "vtune_pred_v", "ref_driver_ps"):
            emit(k, v)
    if "step_failure" in record:
        raise BenchError(f"{NAME}: {record['step_failure']}")


def figures(c, w, f_target, t_rel):
    """The run's figures: the step from the release, then lock over the last WINDOW."""
    t = w["time"]
    t_end = t[-1]
    window = cl.WINDOW
    measure.check_record(t, w["v(outp)"], w["v(outn)"], w["v(fb)"], w["v(ref)"])
    out = {}
    # the step: fb - ref from the first reference edge after the release
    rf = measure.crossings(t, w["v(ref)"], c.vdd / 2)
    rf = rf[rf >= t_rel - cl.T_REF / 4]
    fb = measure.crossings(t, w["v(fb)"], c.vdd / 2)
    if rf.size < 60 or fb.size < 60:
        raise BenchError(f"{NAME}: {rf.size} reference and {fb.size} fb edges")
    e = cl.fb_minus_ref(fb, rf)
    if np.any(abs(e) > cl.T_REF / 4):
        raise BenchError(f"{NAME}: an fb edge is missing or a quarter period off its reference")
    out["start_offset_ps"] = 1e12 * e[0]
    try:
        peak, settled, final = stepmodel.start_step_response(rf, e, tol=stepmodel.TOL)
        out["step_peak_ps"] = 1e12 * peak
        out["phase_settle_ns"] = 1e9 * settled
        out["settle_margin_ns"] = 1e9 * (t_end - window - rf[0] - settled)
    except stepmodel.MeasureError as exc:
        out["step_failure"] = str(exc)
    # every division after the release counts RATIO output periods
    edges = measure.crossings(t, w["v(outp)"] - w["v(outn)"], 0.0)
    fb_run = fb[fb >= rf[0] - cl.T_REF / 2]
    counts = [int(np.sum((edges >= a) & (edges < b))) for a, b in zip(fb_run[:-1], fb_run[1:])]
    out["divisions"] = len(counts)
    out["division_errors"] = int(sum(n != RATIO for n in counts))
    # lock over the judged window, from the CML output's crossings
    cl.sample_guard(c, w, t_end - window, t_end, NAME)
    out["lock_ppm"] = measure.lock_ppm(edges, f_target, t_end - window, t_end)
    t0 = t_end - cl.SPUR_PERIODS * cl.T_REF
    f0 = measure.mean_frequency(edges, t0, t_end, f_expected=f_target)
    diff = w["v(outp)"] - w["v(outn)"]
    out["ref_spur_dbc"] = measure.spur_dbc(t, diff, f0, cl.F_REF, t0, t_end)
    out["ref_spur_floor_dbc"] = measure.spur_floor_dbc(t, diff, f0, cl.F_REF, t0, t_end)
    out.update(cl.filter_figures(w, t0, t_end))
    rw = rf[rf >= t_end - window]
    ew = cl.fb_minus_ref(fb, rw)
    out["fb_offset_ps"] = 1e12 * float(np.mean(ew))
    out["fb_offset_pp_ps"] = 1e12 * float(np.ptp(ew))
    out["lock_drift_ps"] = 1e12 * float(np.polyfit(rw - rw[0], ew, 1)[0]) * (rw[-1] - rw[0])
    out["power_mw"] = 1e3 * measure.mean_power(t, w["i(Vdd)"], c.vdd, t_end - window, t_end)
    np.savetxt(c.dir / f"{NAME}_cycles.csv", np.column_stack([rf - rf[0], e]), delimiter=",",
               header="t_from_release_s,fb_minus_ref_s", comments="")
    return out


def write(c, record):
    (c.dir / "loop_transistor.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main_guard(main)
