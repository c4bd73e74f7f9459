#!/usr/bin/env python3
"""Behavioural loop at tt: lock at ratio 24 and pull-in from both sides."""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "loop_behav.sp")
F_TARGET = 24 * 125e6
VMID = 0.7 / 2 - 0.025
# vco stand-in at band 15: f = 3.015 GHz - 1.5 GHz/V (vtune - vmid), so 3.000 GHz at vmid + 10 mV
VLOCK = VMID + (3.615 - 0.04 * 15 - 3.0) / 1.5
PULL_MV = 50
# name: (initial filter voltage or None for the preset, stop time, start side: -1 slow, +1 fast)
CASES = {
    "preset": (None, 1.5e-6, 0),
    "slow": (VLOCK + PULL_MV * 1e-3, 2.0e-6, -1),
    "fast": (VLOCK - PULL_MV * 1e-3, 2.0e-6, +1),
}
SPICEINIT = "set num_threads=1\n"


def make_deck(case, netlist, rundir):
    v0, tstop, _ = CASES[case]
    src = open(DECK).read()
    deck_dir = os.path.dirname(DECK)

    def absinc(m):
        path = m.group(1)
        if "sabspread.spice" in path:
            return f".include {netlist}"
        return f".include {path if os.path.isabs(path) else os.path.normpath(os.path.join(deck_dir, path))}"

    out = re.sub(r"^\.include (\S+)", absinc, src, flags=re.M)
    if v0 is not None:
        ic = f".ic v(xloop.xlf.n1)={v0:.4f} v(xloop.a)={v0:.4f} v(xloop.vtune)={v0:.4f}"
        out, n0 = re.subn(r"^(\* @case-preset\n)Vpreset .*$", r"\1Vpreset preset 0 0", out,
                          flags=re.M)
        out = out.replace("* @case-ic", ic)
    else:
        n0 = 1
    out, n1 = re.subn(r"^tran 1p \S+ 0 2p$", f"tran 1p {tstop:g} 0 2p", out, flags=re.M)
    out, n2 = re.subn(r"^wrdata loop_behav.txt", f"wrdata {case}.txt", out, flags=re.M)
    if n0 != 1 or n1 != 1 or n2 != 1 or "@case-ic" not in src:
        raise SystemExit("loop_behav.py: deck markers not found in " + DECK)
    path = os.path.join(rundir, f"{case}.sp")
    with open(path, "w") as f:
        f.write(out)
    return path


def run(case, netlist, rundir):
    deck = make_deck(case, netlist, rundir)
    log = os.path.join(rundir, f"{case}.log")
    data = os.path.join(rundir, f"{case}.txt")
    if os.path.exists(data):
        os.remove(data)
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", os.path.basename(deck)], cwd=rundir,
                             stdout=f, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    text = open(log, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.search(r"(?i)\berror\b|aborted|timestep too small|singular|"
                        r"could not|no such|not found|fatal|unknown", l)]
    if rc != 0 or bad or not os.path.exists(data):
        return case, None, wall, f"ngspice rc={rc}; " + "; ".join(bad[:5])
    return case, data, wall, ""


def crossings(t, v):
    """Times of rising zero crossings of v, linearly interpolated."""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def freq(tc, a, b):
    w = tc[(tc >= a) & (tc < b)]
    return (len(w) - 1) / (w[-1] - w[0]) if len(w) > 2 else float("nan")


def longest_both_high(t, u, v, th):
    """Longest span where u and v are both above th (to the nearest time point)."""
    both = np.concatenate(([False], (u > th) & (v > th), [False])).astype(int)
    edges = np.diff(both)
    on, off = np.where(edges == 1)[0], np.where(edges == -1)[0] - 1
    return float(np.max(t[off] - t[on])) if len(on) else 0.0


def analyse(case, data):
    d = np.loadtxt(data, skiprows=1)
    # columns as written by the deck's wrdata: time outp outn vtune fg fb up dn
    t, vp, vn, vt, _fg, vfb, vup, vdn = (d[:, i] for i in range(8))
    tc = crossings(t, vp - vn)
    # ring cycles between successive fb rising edges (the divider ratio, 24 when no edge is lost)
    tfb = crossings(t, vfb - 0.35)
    ncyc = np.array([np.sum((tc > a) & (tc <= b)) for a, b in zip(tfb[:-1], tfb[1:])])
    # longest time up and dn are both high (the PFD's reset pulse when it works)
    ov = longest_both_high(t, vup, vdn, 0.35)
    tend = t[-1]
    f_last = freq(tc, tend - 0.5e-6, tend + 1)
    # settling: first time after which every 0.1 us window (0.05 us apart) stays within 100 ppm
    starts = np.arange(0.05e-6, tend - 0.1e-6 + 1e-12, 0.05e-6)
    ok = np.array([abs(freq(tc, s, s + 0.1e-6) / F_TARGET - 1) <= 100e-6 for s in starts])
    bad = np.where(~ok)[0]
    settle = (starts[bad[-1] + 1] if len(bad) and bad[-1] + 1 < len(starts) else
              (starts[0] if not len(bad) else float("nan")))
    vt_last = vt[t >= tend - 0.5e-6]
    return {
        "fb_cycles_min": int(ncyc.min()) if len(ncyc) else -1,
        "fb_cycles_max": int(ncyc.max()) if len(ncyc) else -1,
        "fb_edges": len(tfb),
        "updn_overlap_max_ps": ov * 1e12,
        "lock_ppm": (f_last / F_TARGET - 1) * 1e6,
        "f_last_ghz": f_last / 1e9,
        "cycles_last": len(tc[tc >= tend - 0.5e-6]) - 1,
        "f_start_ghz": freq(tc, 2e-9, 22e-9) / 1e9,
        "vtune_start_v": float(np.interp(2e-9, t, vt)),
        "settle_100ppm_us": settle * 1e6,
        "vtune_final_v": float(np.mean(vt_last)),
        "vtune_ripple_mv": float(np.ptp(vt_last)) * 1e3,
        "tend_us": tend * 1e6,
    }


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlist", "sabspread.spice"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "loop_behav"))
    ap.add_argument("--cases", default="preset,slow,fast")
    a = ap.parse_args()
    netlist = os.path.abspath(a.netlist)
    if not os.path.exists(netlist):
        print(f"loop_behav: no netlist {netlist} (run `make netlist`)", file=sys.stderr)
        return 1
    rundir = os.path.abspath(a.out)
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    cases = a.cases.split(",")
    for c in cases:
        if c not in CASES:
            print(f"loop_behav: unknown case {c}", file=sys.stderr)
            return 1
    failed = False
    # at most two ngspice processes at once (house rule)
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        results = list(ex.map(lambda c: run(c, netlist, rundir), cases))
    for case, data, wall, err in results:
        print(f"{case}_wall_s = {wall:.0f}")
        if data is None:
            print(f"loop_behav: {case}: SIMULATION FAILED ({err}); log {rundir}/{case}.log",
                  file=sys.stderr)
            failed = True
            continue
        r = analyse(case, data)
        tstop, side = CASES[case][1], CASES[case][2]
        if r["tend_us"] < tstop * 1e6 * 0.999:
            print(f"loop_behav: {case}: waveform ends at {r['tend_us']:.3f} us", file=sys.stderr)
            failed = True
        for k, v in r.items():
            print(f"{case}_{k} = {v:.6g}")
        start_ok = side == 0 or side * (r["f_start_ghz"] * 1e9 / F_TARGET - 1) > 0.01
        lock_ok = abs(r["lock_ppm"]) <= 100
        div_ok = r["fb_cycles_min"] == 24 and r["fb_cycles_max"] == 24
        if not div_ok:
            print(f"loop_behav: {case}: ring cycles between fb edges not all 24", file=sys.stderr)
        if not start_ok:
            print(f"loop_behav: {case}: start not on the stated side by 1 %", file=sys.stderr)
        if not lock_ok:
            print(f"loop_behav: {case}: no lock within 100 ppm", file=sys.stderr)
        failed |= not (start_ok and lock_ok and div_ok)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
