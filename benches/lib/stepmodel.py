"""The 100 ps reference step of the loop bench's settling run, replayed by the model."""
import math
import sys

import numpy as np

from bench import ROOT, BenchError
import fit

sys.path.insert(0, str(ROOT))
from model.loop import phase_step  # noqa: E402
from model.measure import MeasureError, start_step_response, step_response, tail_asymptote, tail_span  # noqa: E402
from model.plant import RESET_BAND  # noqa: E402

TOL = 5e-12                        # settling band of the step rows
# corners (name, wire-load factor) whose step rows are judged
CORNERS = {("tt", 1.0), ("ss_hot", 1.0), ("ff_cold", 1.0), ("tt", 2.0)}


def wanted(c):
    return (c.name, float(c.wl)) in CORNERS


def params(c, band, vt, fine, local):
    """The model's parameters for the step, measured at this corner.

    The ring is taken from the loop bench's own points on the run's band (the window's three
    and the two either side of the lock point, which the settling run's ring is fitted to), with
    the power-up band added where it is another. The pump's charge gain comes from short pulses
    with node A at the lock point; PFD, CDAC, sampler and divider from the fit's decks. Noise is
    not measured: phase_step runs without it, and its arrays hold zeros."""
    run = fit.Run(c, folder="step_fit")
    vdd = c.vdd
    vmid = vdd / 2 - 0.025
    v_lo, v_hi = fit.V_LO, vdd - fit.V_HI_BELOW
    p = {"corner": c.name, "vdd": vdd, "temp": c.temp, "rfac": c.rfac, "cfac": c.cfac,
         "wl": c.wl, "f_ref": fit.F_REF, "vmid": vmid, "v_lo": v_lo, "v_hi": v_hi,
         "v_quarter": v_lo + 0.25 * (v_hi - v_lo)}
    p.update(fit.filter_values(run.netlist_text, c.rfac, c.cfac))

    vtunes = [float(v) for v in fine[band][0]]
    if len(vtunes) != 3 or abs(vtunes[0] - v_lo) > 1e-6 or abs(vtunes[-1] - v_hi) > 1e-6:
        raise BenchError(f"step model: band {band} points at {vtunes}, not the window's")
    curves = {band: np.asarray(fine[band][1], float)}
    if RESET_BAND != band:
        if RESET_BAND in fine:
            curves[RESET_BAND] = np.asarray(fine[RESET_BAND][1], float)
        else:
            curves[RESET_BAND] = fit.ring_curves(run, vtunes, bands=[RESET_BAND])[0]
    bands = sorted(curves)
    p["ring_vtune"] = vtunes
    p["ring_bands"] = bands
    p["ring_f"] = [curves[b].tolist() for b in bands]
    lv, lf = local[band]
    p["ring_local"] = [{"band": band, "vtune": [float(v) for v in lv],
                        "f": [float(f) for f in lf]}]

    p["bias_settle"] = fit.bias_settle(run)
    p["icp_up"], p["icp_dn"] = fit.pump_currents(run, vmid)
    gains, _ = fit.pump_gain(run, vt)
    p.update(gains)
    p["pfd_reset"] = fit.pfd_reset(run)
    cdac, _ = fit.cdac_charges(run, vmid)
    p.update(cdac)
    p.update(fit.cdac_table(run, min(max(vt, v_lo), v_hi),
                            fit.cdac_word(cdac, 0.5 * (p["icp_up"] + p["icp_dn"]),
                                          24 * fit.F_REF)))
    p["sampler_offset"] = fit.sampler_offset(run)
    p["first_division"], p["div_delay"] = fit.divider_timing(run)
    p["fb_width"] = fit.fb_pulse_width(run)

    noise_f = np.logspace(3, 9, 6 * fit.NOISE_DEC + 1)
    p["noise_f"] = noise_f.tolist()
    for key in ("ring_l_dbc", "pump_in2", "cdac_in2"):
        p[key] = [0.0] * noise_f.size
    bad = [k for k, v in p.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        raise BenchError(f"step model: not finite: {bad}")
    p["notes"] = [f"loop bench step model: ring bands {bands} from the bench's ring points, "
                  f"band {band} also at {lv[0]:.4f} and {lv[1]:.4f} V; pump gain with node A "
                  f"at {vt:.4f} V; noise not measured, its arrays hold zeros"]
    return p


def compare(p, band, t_ref, e, measured):
    """Figures of the step: the settling run's e[n] from its first reference edge, where the
    step lands, against the model stepped by the same amount from lock on the same band.

    The run's step is e_final - e[0]: the loop's final offset less the first edge's, so the
    reference driver's delay and the loop's static offset are both counted as the run has them.
    measured: (peak, settling, final value) of the run from start_step_response. The run ends on
    the loop's slow tail, so its final value is the asymptote of its last 0.5 us, an estimate
    that is checked on the model's own record.
    """
    peak, settle, e_final = measured
    step = e_final - e[0]
    if not 50e-12 < step < 200e-12:
        raise BenchError(f"step: the run's first edge is {1e12 * step:.1f} ps off its final "
                         "offset, not about 100 ps late")
    t_m, e_m, t_step_m = phase_step(p, ratio=24.0, step=step, band=band,
                                    after=max(400, len(t_ref) + 20))
    try:
        peak_m, settle_m = step_response(t_m, e_m, t_step_m, tol=TOL)
    except MeasureError as exc:
        raise BenchError(f"step model: {exc}") from exc
    # The run's final value is the asymptote of its last 0.5 us. The same estimate on the model,
    # over the same cycles from its step, must give the model's own value before the step.
    first = int(np.searchsorted(t_m, t_step_m - 0.25 / p["f_ref"]))
    n = len(t_ref)
    if first + n > len(t_m):
        raise BenchError("step model: the record does not hold the run's cycles after its step")
    before = e_m[(t_m < t_step_m - 0.5 / p["f_ref"])][-10:]
    try:
        check = tail_asymptote(e_m[first:first + n], span=tail_span(t_ref), tol=TOL)
    except MeasureError as exc:
        raise BenchError(f"step model: {exc}") from exc
    fit_error = check - float(np.mean(before))
    # the fit lands within 0.01 ps of it on every step corner's record; the mean of the last
    # cycles, the estimate it replaced, is 0.3 to 1 ps off there
    if abs(fit_error) > 0.1e-12:
        raise BenchError(f"step: the final-value estimate is {1e12 * fit_error:.2f} ps off on "
                         "the model's own record")
    return {
        "step_peak_err_pct": 100 * abs(peak_m - peak) / peak,
        "step_settle_err_pct": 100 * abs(settle_m - settle) / settle,
        "step_ps": 1e12 * step,
        "step_peak_ps": 1e12 * peak,
        "step_peak_model_ps": 1e12 * peak_m,
        "step_settle_ns": 1e9 * settle,
        "step_settle_model_ns": 1e9 * settle_m,
        "step_final_fit_error_ps": 1e12 * abs(fit_error),
        # the first cycle's correction, where the filter's proportional path acts alone
        "step_first_cycle_ps": 1e12 * (e[1] - e[0]),
        "step_first_cycle_model_ps": 1e12 * (e_m[first + 1] - e_m[first]),
    }, (t_m, e_m, t_step_m)
