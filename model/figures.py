import numpy as np

from model import measure
from model.linear import LinearLoop
from model.calibration import ideal_word
from model.logic import registers_for_ratio
from model.loop import SSC_FREQ, Loop, join, phase_step, ratio_loop, spread_loop
from model.noise import (cdac_bow, charge_jitter, jitter_by_source, residual_charge,
                         ring_jitter_per_cycle)
from model.params import load_params, straight_cdac

RATIOS = (20.0, 24.0, 26.4)
JITTER_RATIO = 24.1
SETTLE_CYCLES = 1500          # 12 us from reset release, extended up to SETTLE_LIMIT
SETTLE_LIMIT = 5000
SETTLE_HOLD = 2e-6            # settled state the record must show
LMS_CYCLES = 25000            # 200 us of calibration
# With the gain held, the phase offset loop still runs; it ramps to its balance in up to about
# 3000 cycles from lock, and a record taken on the ramp would read it as in-band phase noise.
OFFSET_CYCLES = 4000
NOISE_CYCLES = 8192
SSC_PERIODS = 4.5
SSC_WINDOW = 0.5e-6
RBW = 100e3
RC_SCALES = (0.64, 0.8, 1.0, 1.2, 1.44)


def transfer_grid(f_ref):
    return np.logspace(4, np.log10(0.49 * f_ref), 600)


def bandwidth_at(params, band, vtune):
    loop = LinearLoop(params, band, vtune)
    f = transfer_grid(params.f_ref)
    return measure.bandwidth_peaking(f, loop.h_ref_exact(f))


def cold_start(params, ratio, seed=1):
    """Reset release to SETTLE_CYCLES: settle time, band, lock point, bandwidth and peaking."""
    loop = ratio_loop(params, ratio, seed=seed)
    records = [loop.run(SETTLE_CYCLES)]
    while True:
        record = join(records)
        try:
            settle = measure.settle_time(record.t, record.phase, ratio * params.f_ref,
                                         window=32, ppm=100.0, hold=SETTLE_HOLD)
            break
        except measure.MeasureError:
            if record.n >= SETTLE_LIMIT:
                raise
            records.append(loop.run(1000))
    if loop.logic.state != "locked":
        raise RuntimeError(f"ratio {ratio}: not locked at the end of the cold start")
    band, vtune = loop.plant.band, loop.plant.vtune
    bw, peak = bandwidth_at(params, band, vtune)
    return {"settle": settle, "band": band, "vtune": vtune, "kvco": params.kvco(band, vtune),
            "bw": bw, "peak": peak}


def lms_run(params, g_preset, cycles=LMS_CYCLES, seed=1, **extra):
    """Fractional lock at 24.1 with the LMS from g_preset: gain-state record from lock."""
    regs = registers_for_ratio(JITTER_RATIO, g_preset=g_preset, **extra)
    loop = Loop(params, regs, seed=seed,
                ring_jitter=ring_jitter_per_cycle(params, 1.0 / params.f_ref))
    loop.run_until_locked(4000)
    record = loop.run(cycles)
    return loop, record


def convergence_time(record, target_word, tolerance=1):
    """First time after which the gain word stays within tolerance of target_word (s)."""
    word = record.g >> 4
    outside = np.nonzero(np.abs(word - target_word) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= word.size - 1:
        return None
    return record.t[outside[-1] + 1] - record.t[0]


def jitter(params, seed=1, calibrate=True, g_preset=None):
    """Jitter by source at 24.1 after the LMS has run LMS_CYCLES (or, with calibrate False,
    with the gain frozen at g_preset, by default the preset word 16)."""
    regs = registers_for_ratio(JITTER_RATIO)
    g_preset = regs.g_preset if g_preset is None else g_preset
    if calibrate:
        loop, _ = lms_run(params, g_preset, seed=seed)
    else:
        loop, _ = lms_run(params, g_preset, cycles=OFFSET_CYCLES, seed=seed, mu=0)
    loop.logic.pair_log = []
    loop.plant.sample_log = []
    loop.plant.cdac_log = []
    loop.run(NOISE_CYCLES)
    pairs = np.asarray(loop.logic.pair_log)
    f0 = JITTER_RATIO * params.f_ref
    on_time = np.mean(np.abs(pairs[:, 1])) + 2 * params.pfd_reset
    charge = residual_charge(pairs, loop.plant.sample_log, params.cp_gain, f0)
    band, vtune = loop.plant.band, loop.plant.vtune
    rms, f, spectra = jitter_by_source(params, band, vtune, f0, on_time, charge)
    # the DAC's curvature alone, from the same pulses (the total above already carries it)
    bow = cdac_bow(params, loop.plant.cdac_log)
    rms["dac_inl"] = charge_jitter(params, band, vtune, f0, bow)
    return rms, loop, f, spectra


def spread_records(params, seed=1):
    """Spread on and the unspread carrier at ratio 24, both from lock: (reference edge times,
    spread record, plain record), each SSC_PERIODS triangle periods long."""
    cycles = int(SSC_PERIODS * params.f_ref / SSC_FREQ)
    spread_run = spread_loop(params, seed=seed)
    spread_run.run_until_locked(4000)
    record = spread_run.run(cycles)
    plain_run = ratio_loop(params, 24.0, seed=seed)
    plain_run.run_until_locked(4000)
    plain = plain_run.run(cycles)
    return np.arange(cycles) / params.f_ref, record, plain


def spread(params, seed=1):
    """Spread on at 3.0 GHz against the unspread carrier, both from lock."""
    t, record, plain = spread_records(params, seed)
    f_nominal = 24.0 * params.f_ref
    least, most = measure.spread_deviation(record.t, record.phase, f_nominal, SSC_WINDOW,
                                           span=2 / SSC_FREQ)
    reduction = measure.peak_reduction(t, record.phase - record.phase[0],
                                       plain.phase - plain.phase[0], f_nominal, RBW,
                                       span=4 / SSC_FREQ - 1 / params.f_ref)
    return least, most, reduction


def rc_sweep(params, band, vtune, scales=RC_SCALES):
    """Bandwidth and peaking with R1 and every C scaled together (rfac, cfac)."""
    out = []
    for r_scale in scales:
        for c_scale in scales:
            record = dict(params.record)
            record["r1"] = params.r1 * r_scale
            for key in ("c1", "c2", "c3"):
                record[key] = getattr(params, key) * c_scale
            bw, peak = bandwidth_at(load_params(record), band, vtune)
            out.append((r_scale, c_scale, bw, peak))
    return out


def all_figures(params, seed=1):
    """The model rows' figures, then figures the model reports beside them, as (name, value)."""
    p = load_params(params)
    rows = []
    extra = []

    starts = [cold_start(p, ratio, seed) for ratio in RATIOS]
    for start in starts:
        rows.append(("bw_mhz", start["bw"] / 1e6))
    for start in starts:
        rows.append(("peaking_db", start["peak"]))

    rms, jitter_loop, _, _ = jitter(p, seed)
    rows.append(("jitter_ps", rms["total"] * 1e12))

    for start in starts:
        rows.append(("settle_us", start["settle"] * 1e6))

    least, most, reduction = spread(p, seed)
    rows.append(("ssc_down_ppm", least))
    rows.append(("ssc_down_ppm", most))
    rows.append(("peak_reduction_db", reduction))

    for ratio, start in zip(RATIOS, starts):
        tag = f"n{ratio:g}".replace(".", "p")
        extra.append((f"band_{tag}", start["band"]))
        extra.append((f"vtune_{tag}_v", start["vtune"]))
        extra.append((f"kvco_{tag}_mhz_per_v", start["kvco"] / 1e6))
    lock = starts[RATIOS.index(24.0)]
    extra.append(("kvco_local_ghz_v", p.kvco(lock["band"], lock["vtune"]) / 1e9))
    extra.append(("kvco_chord_ghz_v", p.kvco_chord(lock["band"], lock["vtune"]) / 1e9))
    # charge gains in fC/ps, the DC currents in the same unit beside them
    extra.append(("cp_gain_fc_ps", p.cp_gain * 1e3))
    extra.append(("cp_gain_up_fc_ps", p.cp_gain_up * 1e3))
    extra.append(("cp_gain_dn_fc_ps", p.cp_gain_dn * 1e3))
    extra.append(("icp_dc_fc_ps", 0.5 * (p.icp_up + p.icp_dn) * 1e3))
    extra.append(("cp_q0_fc", p.cp_q0 * 1e15))
    for name in ("ring", "pump", "cdac", "resistor", "sampler", "quantization"):
        extra.append((f"jitter_{name}_ps", rms[name] * 1e12))
    extra.append(("cdac_inl_lsb", p.cdac_inl_lsb()))
    codes = [code for code, _ in jitter_loop.plant.cdac_log]
    extra.append(("cdac_code_least", min(codes)))
    extra.append(("cdac_code_most", max(codes)))
    extra.append(("jitter_dac_inl_ps", rms["dac_inl"] * 1e12))
    straight, _, _, _ = jitter(load_params(straight_cdac(p)), seed)
    extra.append(("jitter_straight_dac_ps", straight["total"] * 1e12))
    extra.append(("jitter_straight_dac_quantization_ps", straight["quantization"] * 1e12))
    extra.append(("lms_word_jitter_run", jitter_loop.logic.lms.word))
    extra.append(("bb_trim_jitter_run", jitter_loop.logic.lms.trim))

    t, e, t_step = phase_step(p, 24.0, 100e-12, seed=seed)
    peak, settle = measure.step_response(t, e, t_step, tol=5e-12)
    extra.append(("step_peak_ps", peak * 1e12))
    extra.append(("step_settle_ns", settle * 1e9))

    frozen, _, _, _ = jitter(p, seed, calibrate=False)
    extra.append(("jitter_gain16_ps", frozen["total"] * 1e12))
    extra.append(("jitter_quantization_gain16_ps", frozen["quantization"] * 1e12))
    # the gain frozen at the charge-balance word (the table's end-point slope against the
    # pump's charge), beside the LMS's own word of the jitter run above
    balance = ideal_word(p, JITTER_RATIO * p.f_ref)
    held = int(round(16 * min(max(balance, 0.0), 63.0)))
    at_balance, _, _, _ = jitter(p, seed, calibrate=False, g_preset=held)
    extra.append(("charge_balance_word", balance))
    extra.append(("lms_word_error", abs(jitter_loop.logic.lms.word - balance)))
    extra.append(("jitter_balance_word_ps", at_balance["total"] * 1e12))
    extra.append(("jitter_quantization_balance_word_ps", at_balance["quantization"] * 1e12))

    for rail in (0, 1023):
        loop, record = lms_run(p, rail, seed=seed)
        extra.append((f"lms_word_from_{rail >> 4}", loop.logic.lms.word))
        extra.append((f"lms_cal_fail_from_{rail >> 4}", int(loop.logic.lms.cal_fail)))
        converged = convergence_time(record, 16, tolerance=2)
        if converged is not None:
            extra.append((f"lms_converge_us_from_{rail >> 4}", converged * 1e6))
    return [(name, float(value)) for name, value in rows + extra]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m model.figures PARAMS.json")
    for name, value in all_figures(argv[1]):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import sys
    main(sys.argv)
