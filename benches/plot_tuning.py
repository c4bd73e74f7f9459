#!/usr/bin/env python3
"""doc/plots/tuning_tt.png: the ring's band curves at tt."""
import argparse
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
import ringcurve  # noqa: E402

VDD = 0.7
HEADER = f""".include {os.environ["PDK_ROOT"]}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wl=1
"""
BLOCKS = ["vco", "div23_tspc", "retime", "cml", "bias"]
NPTS = 5


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "plot_tuning"))
    ap.add_argument("--load", default=None, help="caps or loop (default: as benches/osc.py)")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "plots", "tuning_tt.png"))
    args = ap.parse_args()
    if args.load is None:
        import importlib.util
        spec = importlib.util.spec_from_file_location("osc", os.path.join(HERE, "osc.py"))
        osc = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(osc)
        args.load = osc.LOAD
    os.makedirs(args.workdir, exist_ok=True)
    header = os.path.join(args.workdir, "header_tt.sp")
    with open(header, "w") as fh:
        fh.write(HEADER)
    netlist = os.path.join(args.workdir, "netlist.sp")
    with open(netlist, "w") as fh:
        for b in BLOCKS:
            path = os.path.join(ROOT, "blocks", b + ".sp")
            if os.path.exists(path):
                with open(path) as src:
                    fh.write(src.read() + "\n")
            elif b == "vco" or args.load == "loop":
                raise SystemExit(f"plot_tuning: missing {path}")

    vlo, vhi = 0.15, VDD - 0.20
    vmid = 0.5 * (vlo + vhi)
    vts = list(np.linspace(vlo, vhi, NPTS))
    t0 = time.time()
    curve = ringcurve.curve(header, netlist, args.workdir, range(32), vts, load=args.load)
    with open(os.path.join(args.workdir, "tuning_tt.csv"), "w") as fh:
        fh.write("band," + ",".join(f"f_ghz@{v:.4f}V" for v in vts) + "\n")
        for b, (_, f) in curve.items():
            fh.write(f"{b}," + ",".join(f"{x / 1e9:.5f}" for x in f) + "\n")

    band, v3 = ringcurve.pick_band(curve, 3.0e9, vmid)
    dv = 0.025
    det = ringcurve.measure_points(header, netlist, args.workdir,
                                   [(band, v3 - dv), (band, v3), (band, v3 + dv)],
                                   load=args.load, name="kvco", details=True)
    kvco = (det[2]["f"] - det[0]["f"]) / (2 * dv)
    print(f"plot_tuning: tt, load {args.load}: band {band} gives 3.0 GHz at vtune "
          f"{v3:.3f} V (measured {det[1]['f'] / 1e9:.4f} GHz); |Kvco| = {abs(kvco) / 1e9:.3f} "
          f"GHz/V; ring + tap power {det[1]['power'] * 1e3:.3f} mW; "
          f"{time.time() - t0:.0f} s")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.6), dpi=110)
    cmap = plt.get_cmap("viridis")
    for b, (vt, f) in curve.items():
        ax.plot(vt, f / 1e9, "-", lw=1.0, color=cmap(b / 31))
        if b % 4 == 0 or b == 31:
            ax.annotate(str(b), (vt[0], f[0] / 1e9), fontsize=6, ha="right", va="center",
                        xytext=(-2, 0), textcoords="offset points")
    ax.axhspan(2.5, 3.3, color="0.85", zorder=0, label="output range 2.5-3.3 GHz")
    ax.plot([v3], [det[1]["f"] / 1e9], "r+", ms=10,
            label=f"band {band}, 3.0 GHz: |Kvco| {abs(kvco) / 1e9:.2f} GHz/V")
    ax.set_xlim(vlo - 0.03, vhi + 0.01)
    ax.set_xlabel("vtune (V), control window 0.15 .. vdd - 0.20")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title("vco tuning curves, 32 bands, tt (0.7 V, 25 C)\n"
                 f"made by benches/plot_tuning.py, load '{args.load}', {NPTS} points a band",
                 fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    fig.savefig(args.out)
    print(f"plot_tuning: wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ringcurve.RingCurveError as exc:
        print(f"plot_tuning: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
