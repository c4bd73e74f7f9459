#!/usr/bin/env python3
import json
import os
import resource
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import bench  # noqa: E402
import fit  # noqa: E402


def spice_minutes():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (cpu.ru_utime + cpu.ru_stime) / 60


def mismatch_wanted(corner):
    """The mismatch seeds and the calibration runs feed mismatch_cal, bias_mismatch_bw,
    bias_mismatch_peaking and the calibration figures, all rows at wire load 1; the
    doubled-wire run feeds the locked *_wl2 rows, which the model's own figures give."""
    return float(corner.wl) == 1.0


def emit_calibration(tag, result):
    bench.emit(f"{tag}_word", result["word"])
    bench.emit(f"{tag}_word_ideal", result["word_ideal"])
    bench.emit(f"{tag}_trim", result["trim"])
    bench.emit(f"{tag}_offset_ps", result["offset"] * 1e12)
    bench.emit(f"{tag}_converged", int(result["gain_converged"] and result["trim_converged"]))


def main():
    corner = bench.Corner()

    # block measurements
    start = time.time()
    params = fit.fit(corner)
    print(f"model: fit at {corner.name} took {time.time() - start:.0f} s, ngspice "
          f"{spice_minutes():.2f} min of one core", file=sys.stderr, flush=True)
    # the DAC's measured on-state noise against the earlier estimate scaled from the pump's
    bench.emit("cdac_noise_vs_scaled", params["cdac_in2_ratio_to_scaled"])
    path = corner.dir / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

    # phase-domain model
    sys.path.insert(0, str(bench.ROOT))
    from model.calibration import CalibrationError, calibrate
    from model.figures import RATIOS, all_figures, bandwidth_at
    from model.params import load_params
    figures = all_figures(params, seed=1)
    if not figures:
        raise bench.BenchError("the model gave no figure")
    for name, value in figures:
        bench.emit(name, value)
    if not mismatch_wanted(corner):
        print(f"model: wire load {corner.wl:g}: no row reads the mismatch seeds or the "
              "calibration runs here; not run", file=sys.stderr, flush=True)
        return

    # threshold mismatch in the bias, pump, CDAC and sampler
    start, before = time.time(), spice_minutes()
    seeds = [fit.mismatch_seed(corner, params, seed) for seed in fit.MISMATCH_SEEDS]
    print(f"model: mismatch decks of {len(seeds)} seeds took {time.time() - start:.0f} s, "
          f"ngspice {spice_minutes() - before:.2f} min of one core", file=sys.stderr, flush=True)
    (corner.dir / "mismatch.json").write_text(json.dumps(seeds, indent=1) + "\n")

    # each seed's bandwidth and peaking at the nominal lock points
    found = dict(figures)
    lock_points = []
    for ratio in RATIOS:
        tag = f"n{ratio:g}".replace(".", "p")
        if f"band_{tag}" not in found or f"vtune_{tag}_v" not in found:
            raise bench.BenchError(f"the model gave no lock point at ratio {ratio:g}")
        lock_points.append((ratio, int(found[f"band_{tag}"]), found[f"vtune_{tag}_v"]))
    for m in seeds:
        tag = f"mismatch_s{m['seed']}"
        bench.emit(f"{tag}_iref_cp_ua", m["iref_cp"] * 1e6)
        bench.emit(f"{tag}_iref_dac_ua", m["iref_dac"] * 1e6)
        seed_model = load_params(fit.seed_params(params, m))
        for ratio, band, vtune in lock_points:
            bw, peak = bandwidth_at(seed_model, band, vtune)
            print(f"model: mismatch seed {m['seed']} at ratio {ratio:g}: {bw / 1e6:.3f} MHz, "
                  f"{peak:.3f} dB", file=sys.stderr, flush=True)
            bench.emit("mismatch_bw_mhz", bw / 1e6)
            bench.emit("mismatch_peaking_db", peak)

    # calibration with the nominal blocks, then with each seed's
    emit_calibration("calibration", calibrate(params, seed=1))
    failures = 0
    for m in seeds:
        tag = f"mismatch_s{m['seed']}"
        bench.emit(f"{tag}_icp_up_ua", m["icp_up"] * 1e6)
        bench.emit(f"{tag}_icp_dn_ua", m["icp_dn"] * 1e6)
        bench.emit(f"{tag}_cdac_zero_fc", m["cdac_zero"] * 1e15)
        bench.emit(f"{tag}_cdac_lsb_fc", m["cdac_lsb"] * 1e15)
        bench.emit(f"{tag}_sampler_offset_ps", m["sampler_offset"] * 1e12)
        try:
            result = calibrate(fit.seed_params(params, m), seed=1)
        except CalibrationError as exc:
            # a loop that loses lock has not calibrated: counted, not a crash of the bench
            print(f"model: mismatch seed {m['seed']}: {exc}", file=sys.stderr, flush=True)
            bench.emit(f"{tag}_converged", 0)
            failures += 1
            continue
        emit_calibration(tag, result)
        failures += not (result["gain_converged"] and result["trim_converged"])
    bench.emit("mismatch_cal_failures", failures)


if __name__ == "__main__":
    bench.main_guard(main)
