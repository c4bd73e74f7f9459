#!/usr/bin/env python3
"""Tuning range and band overlap of the ring (`osc`)."""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ringcurve  # noqa: E402

VT_LOW = 0.15          # control window, specification "Stated conditions"
VT_HIGH_BELOW = 0.20   # window top = vdd - 0.20 V
NBANDS = 32
F_LOCK = 3.0e9         # carrier the band search aims at
DRIFT_RUN = 100e-9     # one run at the lock point; its last 20 ns are the settled ring
# Ring loads: "loop" instantiates div23_tspc, retime, cml and bias from $SIGNOFF_NETLIST.
LOAD = "loop"


def env(name):
    val = os.environ.get(name)
    if not val:
        raise RuntimeError(f"${name} is not set")
    return val


def write_bands(workdir, corner, vdd, points, elapsed, vts, bands, overlaps, res):
    with open(os.path.join(workdir, "osc_bands.txt"), "w") as fh:
        fh.write(f"# osc bench, corner {corner}, vdd {vdd} V, load {LOAD}, "
                 f"{len(points)} points in {elapsed:.0f} s\n")
        fh.write("# band  f(vtune=%.3f) GHz  f(vtune=%.3f) GHz  span GHz  P ring+tap mW "
                 "(at %.3f V)\n" % (vts[1], vts[0], vts[0]))
        for b, lo, hi in bands:
            fh.write(f"{b:4d} {lo:10.4f} {hi:10.4f} {hi - lo:8.4f} "
                     f"{res[2 * b]['power'] * 1e3:8.3f}\n")
        fh.write("# adjacent pairs (slower band, faster band, overlap %)\n")
        for s, f, o in overlaps:
            fh.write(f"# {s:2d} {f:2d} {o:7.2f}\n")
    print(f"osc: corner {corner}: {len(points)} points in {elapsed:.0f} s", file=sys.stderr)


def print_figures(fmin, fmax, overlaps):
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    for _, _, o in overlaps:
        print(f"overlap_pct = {o:.2f}")


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RuntimeError(f"missing file {path}")
    os.makedirs(workdir, exist_ok=True)
    ringcurve.write_spiceinit(workdir)

    vts = [VT_LOW, vdd - VT_HIGH_BELOW]
    points = [(b, v) for b in range(NBANDS) for v in vts]
    t0 = time.time()
    res = ringcurve.measure_points(header, netlist, workdir, points, load=LOAD, vdd=vdd,
                                   name="osc", details=True, retry_points=True,
                                   **ringcurve.SURVEY)
    elapsed = time.time() - t0

    bands = []
    for b in range(NBANDS):
        f_a, f_b = res[2 * b]["f"], res[2 * b + 1]["f"]
        if not f_a > f_b:
            raise RuntimeError(f"band {b}: {f_a / 1e9:.4f} GHz at {vts[0]} V not above "
                               f"{f_b / 1e9:.4f} GHz at {vts[1]:.3f} V (Kvco must be < 0)")
        bands.append((b, f_b / 1e9, f_a / 1e9))          # (band, bottom, top) in GHz
    fmin = min(lo for _, lo, _ in bands)
    fmax = max(hi for _, _, hi in bands)
    order = sorted(bands, key=lambda x: 0.5 * (x[1] + x[2]))
    overlaps = []
    for slow, fast in zip(order[:-1], order[1:]):
        wider = max(slow[2] - slow[1], fast[2] - fast[1])
        overlaps.append((slow[0], fast[0], 100.0 * (slow[2] - fast[1]) / wider))

    # Drift: one long run at the band and vtune nearest the lock point, from the window in
    # which the loop bench takes its local ring points (12-24 ns) to the last 20 ns, with the
    # loop benches' step settings. The change from the 64 points' own window is printed
    # beside it. Its row, ring_drift, is
    # judged at wire load 1 only, so the doubled-wire run leaves it out.
    if float(os.environ.get("SIGNOFF_WL", "1")) != 1.0:
        print(f"osc: corner {corner}: wire load {os.environ['SIGNOFF_WL']}: no row reads the "
              "drift run here; not run", file=sys.stderr)
        write_bands(workdir, corner, vdd, points, elapsed, vts, bands, overlaps, res)
        print_figures(fmin, fmax, overlaps)
        return 0
    curves = {b: (vts, [res[2 * b]["f"], res[2 * b + 1]["f"]]) for b in range(NBANDS)}
    band, vtune = ringcurve.pick_band(curves, F_LOCK, vdd / 2 - 0.025)
    vtune = min(max(vtune, vts[0]), vts[1])
    t1 = time.time()
    drift = ringcurve.drift(header, netlist, workdir, band, vtune, load=LOAD, vdd=vdd,
                            trun=DRIFT_RUN, tsettle=ringcurve.SURVEY["tsettle"],
                            tstop=ringcurve.SURVEY["tstop"])
    print(f"osc: corner {corner}: drift run at band {band}, vtune {vtune:.4f} V in "
          f"{time.time() - t1:.0f} s: {drift['f_points'] / 1e9:.6f} GHz in the points' window, "
          f"{drift['f_early'] / 1e9:.6f} GHz at 12-24 ns, {drift['f_late'] / 1e9:.6f} GHz at "
          f"{(DRIFT_RUN - 20e-9) * 1e9:.0f}-{DRIFT_RUN * 1e9:.0f} ns", file=sys.stderr)

    write_bands(workdir, corner, vdd, points, elapsed, vts, bands, overlaps, res)
    print_figures(fmin, fmax, overlaps)
    print(f"ring_drift_ppm = {abs(drift['ppm']):.2f}")
    print(f"ring_drift_signed_ppm = {drift['ppm']:.2f}")
    print(f"ring_points_error_ppm = {drift['points_ppm']:.2f}")
    print(f"ring_drift_band = {band}")
    print(f"ring_drift_vtune_v = {vtune:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # any failure: no figure, non-zero exit
        print(f"osc: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
