#!/usr/bin/env python3
"""Charge per code, gain and pulse timing of the CDAC (`cdac_charge`)."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

from samp_timing import mismatched_netlist  # the same draw as samp_timing's seeds (puts lib/ on the path)
import bench  # noqa: E402
import ringcurve  # noqa: E402

TREF = 8e-9          # reference period, 125 MHz
T0 = 2e-9            # first win rise
WIN_W = 0.30e-9      # win width in ordinary cycles (a pump pulse of ~1 VCO period)
TR = 20e-12          # logic edge time

# Cycle plan: (d, g, win width, preset). The first cycle only settles the bias.
CODES_G16 = [32, 32, 0, 1, 16, 31, 32, 33, 48, 63, 1, 62, 0]
PLAN = ([(d, 16, WIN_W, 0) for d in CODES_G16]
        + [(0, 0, WIN_W, 0), (63, 0, WIN_W, 0), (0, 63, WIN_W, 0), (63, 63, WIN_W, 0)]
        + [(63, 16, 3.0e-9, 0)]      # acquisition-length win: one pulse, one samp
        + [(32, 16, 0.0, 1)])        # no win, preset high: samp must stay high
SEED_PLAN = [(32, 16, WIN_W, 0), (63, 16, WIN_W, 0), (0, 16, WIN_W, 0), (32, 16, WIN_W, 0)]

# Threshold mismatch: every transistor gets its own offset, 35 mV over the square root of its
# fins, drawn in file order as in samp_timing.
SEEDS = [11, 23]
# A seed's code-63 current must keep half the nominal one. The fixed source carries it alone, and
# a starved device cuts it to a fraction (a fifth in an earlier design). The draws themselves move
# it by about a third at one sigma, mostly through the feed against the reference diode and the
# PMOS diode against its copy, all weak-inversion pairs.
FLOOR = 0.5


def fail(msg):
    print(f"FAIL: {msg}")
    sys.exit(1)


def read_vdd(header):
    txt = open(header).read()
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", txt, re.M | re.I)
    if not m:
        fail(f"no '.param vdd=' in header {header}")
    return float(m.group(1))


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"




def bit_source(name, node, bit, key, vdd, plan=PLAN):
    """Logic level of bit 'bit' of field key (0 = d, 1 = g) per cycle, changed at win + 4 ns."""
    pts = [(0.0, vdd * ((plan[0][key] >> bit) & 1))]
    for k in range(1, len(plan)):
        tc = T0 + (k - 1) * TREF + 4e-9
        prev = vdd * ((plan[k - 1][key] >> bit) & 1)
        new = vdd * ((plan[k][key] >> bit) & 1)
        pts += [(tc, prev), (tc + TR, new)]
    return f"V{name} {node} 0 {pwl(pts)}"


# The edges are the PWL sources' (bench.PWL_OPTIONS); a deck that stops on a time step is run
# again at the former 3 ps with ngspice's default tolerance (run_deck).
STEPS = ((bench.PWL_OPTIONS, bench.PWL_MAXSTEP), ("", "3p"))


def deck(header, netlist, va, vdd, outfile, tstop, plan=PLAN, step=STEPS[0]):
    lines = [f"* cdac_charge bench, node A held at {va:.4f} V",
             f".include {header}", f".include {netlist}",
             "Vsup vdd 0 {vdd}",
             "Vgnd vss 0 0",
             "Iib ibias vss 20u",                       # stand-in for the bias block's sink
             f"Va a 0 {va:.6f}"]
    win = [(0.0, 0.0)]
    pre = [(0.0, 0.0)]
    for k, (_, _, w, p) in enumerate(plan):
        t = T0 + k * TREF
        if w > 0:
            win += [(t, 0.0), (t + TR, vdd), (t + TR + w, vdd), (t + 2 * TR + w, 0.0)]
        pre += [(t - 0.5e-9, pre[-1][1]), (t - 0.5e-9 + TR, vdd * p)]
    lines.append(f"Vwin win 0 {pwl(win)}")
    lines.append(f"Vpre preset 0 {pwl(pre)}")
    for b in range(6):
        lines.append(bit_source(f"d{b}", f"d{b}", b, 0, vdd, plan))
        lines.append(bit_source(f"g{b}", f"g{b}", b, 1, vdd, plan))
    lines.append("xdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset ibias vdd vss cdac")
    # rshunt: 10 GOhm from every node to ground; without it the operating point fails at ss_cold
    # (found in these runs); it carries <= 74 pA a node, nothing against the uA being measured
    options, maxstep = step
    lines += [f".options method=trap reltol=5e-4 rshunt=1e10 {options}".rstrip(),
              f".tran 1p {tstop:.4e} 0 {maxstep}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {outfile} i(Va) v(samp) v(win)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, name, text, step_stop_ok=False):
    """One ngspice run; any failure fails the bench, except, with step_stop_ok, a transient that
    stopped on a time step, for which it returns False (the caller reruns it)."""
    path = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    open(path, "w").write(text)
    r = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    open(log, "w").write(r.stdout + r.stderr)
    # an operating point that ngspice's gmin or source stepping found is not a failure
    bad = [l for l in ringcurve.recovered(r.stdout + r.stderr).splitlines()
           if re.search(r"(?i)(error|abort|singular|timestep too small|no convergence)", l)
           and "ignored" not in l]
    if bad and step_stop_ok and any("timestep too small" in l.lower() for l in bad):
        os.replace(log, log + ".stopped")
        return False
    if r.returncode != 0 or bad:
        fail(f"ngspice run {name} failed (rc {r.returncode}): {bad[:3]} - see {log}")
    return True


def run_deck(workdir, name, make_deck):
    """make_deck(step) -> deck text, run at each of STEPS until one runs through."""
    for k, step in enumerate(STEPS):
        if run_ngspice(workdir, name, make_deck(step), step_stop_ok=k + 1 < len(STEPS)):
            return


def load(outfile):
    if not os.path.exists(outfile):
        fail(f"no waveform {outfile}")
    rows = []
    with open(outfile) as f:
        hdr = f.readline().split()
        for line in f:
            v = line.split()
            if len(v) == len(hdr):
                rows.append([float(x) for x in v])
    if len(rows) < 100:
        fail(f"waveform {outfile} has {len(rows)} points")
    cols = list(zip(*rows))
    return {h.lower(): c for h, c in zip(hdr, cols)}


def integrate(t, y, t1, t2):
    q = 0.0
    for i in range(1, len(t)):
        a, b = t[i - 1], t[i]
        if b <= t1 or a >= t2:
            continue
        lo, hi = max(a, t1), min(b, t2)
        ya = y[i - 1] + (y[i] - y[i - 1]) * (lo - a) / (b - a)
        yb = y[i - 1] + (y[i] - y[i - 1]) * (hi - a) / (b - a)
        q += 0.5 * (ya + yb) * (hi - lo)
    return q


def crossings(t, y, level, t1, t2):
    """Rising and falling crossings of level in [t1, t2)."""
    up, dn = [], []
    for i in range(1, len(t)):
        if t[i] < t1 or t[i - 1] >= t2:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if a < 0 <= b or a >= 0 > b:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            (up if b >= 0 else dn).append(tc)
    return up, dn


def plateau_at(t, ia, tk):
    """Median current 0.4 to 0.9 ns after the win rise at tk: the pulse's plateau."""
    mid = sorted(ii for tt, ii in zip(t, ia) if tk + 0.4e-9 <= tt <= tk + 0.9e-9)
    if not mid:
        fail(f"no samples in the plateau window at {tk*1e9:.1f} ns")
    return mid[len(mid) // 2]


def seed_current(workdir, header, netlist, seed, vmid, vdd, nominal):
    """Code-63 plateau current and charge of one mismatch seed, node A at vmid."""
    cells = os.path.join(workdir, f"cells_seed{seed}.spice")
    with open(netlist) as f:
        text = f.read()
    with open(cells, "w") as f:
        f.write(mismatched_netlist(text, seed))
    out = os.path.join(workdir, f"cdac_seed{seed}.txt")
    tstop = T0 + len(SEED_PLAN) * TREF
    run_deck(workdir, f"cdac_seed{seed}",
             lambda step: deck(header, cells, vmid, vdd, out, tstop, SEED_PLAN, step))
    w = load(out)
    t, ia = w["time"], w["i(va)"]
    k63 = [d for d, _, _, _ in SEED_PLAN].index(63)
    tk = T0 + k63 * TREF
    i63 = plateau_at(t, ia, tk)
    q63 = integrate(t, ia, tk - 1e-9, tk + TREF - 1e-9) * 1e15
    q0 = integrate(t, ia, tk + TREF - 1e-9, tk + 2 * TREF - 1e-9) * 1e15
    q32 = integrate(t, ia, tk + 2 * TREF - 1e-9, tk + 3 * TREF - 1e-9) * 1e15
    lsb = (q63 - q0) / 63
    print(f"seed {seed}: i63_ua {i63*1e6:.2f} ({i63/nominal:.3f} of nominal)  q63_fc {q63:.3f}  "
          f"q0_fc {q0:.3f}  offset_d32 {q32/lsb if lsb > 0 else float('nan'):+.2f} LSB")
    return i63


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--header", default=os.environ.get("HEADER", os.environ.get("SIGNOFF_HEADER")))
    ap.add_argument("--netlist", default=os.environ.get("NETLIST", os.environ.get("SIGNOFF_NETLIST")))
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--reuse", action="store_true", help="analyse waveforms already in workdir")
    a = ap.parse_args()
    if not a.header or not a.netlist:
        fail("header and netlist needed (--header/--netlist or HEADER/NETLIST)")
    for f in (a.header, a.netlist):
        if not os.path.isfile(f):
            fail(f"missing file {f}")
    header, netlist = os.path.abspath(a.header), os.path.abspath(a.netlist)
    workdir = os.path.abspath(a.workdir) if a.workdir else tempfile.mkdtemp(prefix="cdac_charge_")
    os.makedirs(workdir, exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        fail(f"missing {osdi}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(f"osdi {osdi}\nset num_threads=1\nset ngbehavior=hsa\n")

    vdd = read_vdd(header)
    vmid = vdd / 2 - 0.025
    vas = [("lo", 0.15), ("mid", vmid), ("hi", vdd - 0.20)]
    tstop = T0 + len(PLAN) * TREF
    print(f"cdac_charge: header {header}")
    print(f"vdd {vdd:.3f} V, vmid {vmid:.4f} V, win {WIN_W*1e9:.2f} ns at 125 MHz, ibias 20 uA ideal")
    timing_done = False
    worst = {"offset_fc": 0.0, "inl_lsb": 0.0, "zero_lsb": 0.0, "carry_dnl_lsb": 0.0}
    # the three node-A decks are independent: they run side by side, then are read in order
    todo = [(tag, va, os.path.join(workdir, f"cdac_{tag}.txt")) for tag, va in vas]
    todo = [job for job in todo if not (a.reuse and os.path.exists(job[2]))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(todo))) as pool:
        list(pool.map(lambda job: run_deck(workdir, f"cdac_{job[0]}", lambda step: deck(
            header, netlist, job[1], vdd, job[2], tstop, step=step)), todo))
    for tag, va in vas:
        out = os.path.join(workdir, f"cdac_{tag}.txt")
        w = load(out)
        t, ia = w["time"], w["i(va)"]
        # charge INTO node A = current the holding source absorbs from node A
        q = []
        for k in range(len(PLAN)):
            tk = T0 + k * TREF
            q.append(integrate(t, ia, tk - 1e-9, tk + TREF - 1e-9) * 1e15)   # fC
        byc = {}
        for k, (d, g, wv, p) in enumerate(PLAN[:len(CODES_G16)]):
            if k == 0:
                continue
            byc.setdefault(d, []).append(q[k])
        qc = {d: sum(v) / len(v) for d, v in byc.items()}
        lsb = (qc[63] - qc[0]) / 63
        if not all(math.isfinite(v) for v in qc.values()) or not lsb > 0:
            fail(f"node A {va:.4f} V: charge per code not finite or not rising ({qc[0]} to {qc[63]} fC)")
        n0 = len(CODES_G16)
        q0g0, q63g0, q0g63, q63g63 = q[n0:n0 + 4]
        lsb_g0, lsb_g63 = (q63g0 - q0g0) / 63, (q63g63 - q0g63) / 63
        rep = [v for d, v in byc.items() if len(v) > 1]
        memory = max(max(v) - min(v) for v in rep)
        inl = max(abs(qc[d] - (qc[0] + lsb * d)) for d in qc) / lsb
        print(f"\n-- node A {va:.4f} V ({tag})")
        print("code  " + " ".join(f"{d:>7d}" for d in sorted(qc)))
        print("Q_fC  " + " ".join(f"{qc[d]:7.3f}" for d in sorted(qc)))
        print(f"q_lsb_fc {lsb:.4f}")
        print(f"offset_d32_fc {qc[32]:.4f}  ({qc[32]/lsb:+.3f} LSB)")
        print(f"inl_lsb {inl:.3f}  (end-point line, codes above)")
        print(f"memory_lsb {memory/lsb:.3f}  (spread of repeated codes 0, 1, 32 after other codes)")
        carry = [(qc[32] - qc[31]) / lsb - 1, (qc[33] - qc[32]) / lsb - 1]
        print(f"dnl_31_32_33_lsb {carry[0]:+.3f} {carry[1]:+.3f}")
        print(f"gain_g0 {lsb_g0/lsb:.4f}  gain_g63 {lsb_g63/lsb:.4f}  (relative to g = 16)")
        print(f"q_lsb_g0_fc {lsb_g0:.4f}  q_lsb_g63_fc {lsb_g63:.4f}")
        acq = q[n0 + 4]
        print(f"acq_win3ns_d63_fc {acq:.3f}  (ordinary d = 63: {qc[63]:.3f})")
        worst["offset_fc"] = max(worst["offset_fc"], abs(qc[32]))
        worst["inl_lsb"] = max(worst["inl_lsb"], inl)
        worst["zero_lsb"] = max(worst["zero_lsb"], abs(qc[32] / lsb))
        worst["carry_dnl_lsb"] = max(worst["carry_dnl_lsb"], *(abs(x) for x in carry))
        if tag == "mid":
            mid_lsb = lsb
            mid_i63 = plateau_at(t, ia, T0 + CODES_G16.index(63) * TREF)
        # timing, at every node-A voltage (it must not depend on it)
        samp, ts = w["v(samp)"], t
        lines, late = [], []
        for k in range(1, len(PLAN) - 1):
            tk = T0 + k * TREF
            up, dn = crossings(ts, samp, vdd / 2, tk - 0.3e-9, tk + TREF - 0.6e-9)
            if len(up) != 1 or len(dn) != 1:
                fail(f"cycle {k} ({tag}): samp rose {len(up)} and fell {len(dn)} times")
            lines.append((up[0] - tk - TR / 2, dn[0] - tk - TR / 2))
            # charge reaching node A after samp has opened again: the loop sees it a cycle late
            late.append(integrate(t, ia, dn[0], tk + TREF - 1e-9) * 1e15)
        # DAC pulse width from the current at d = 63, g = 16
        k63 = CODES_G16.index(63)
        tk = T0 + k63 * TREF
        seg = [(tt, ii) for tt, ii in zip(t, ia) if tk <= tt < tk + 4e-9]
        plateau = plateau_at(t, ia, tk)
        runs, start = [], None
        for tt, ii in seg:                      # longest stretch above half the plateau
            if ii > plateau / 2 and start is None:
                start = tt
            elif ii <= plateau / 2 and start is not None:
                runs.append((start, tt)); start = None
        if not runs:
            fail(f"no DAC current pulse at d = 63 ({tag})")
        p0, p1 = max(runs, key=lambda r: r[1] - r[0])
        pw = p1 - p0
        srise = sum(l[0] for l in lines) / len(lines)
        sfall = sum(l[1] for l in lines) / len(lines)
        spread = max(max(abs(l[0] - srise), abs(l[1] - sfall)) for l in lines)
        print(f"dac_pulse_ns {pw*1e9:.3f} (d = 63 current above half its plateau "
              f"{plateau*1e6:.1f} uA, from {(p0-tk)*1e12:.0f} ps to {(p1-tk)*1e9:.3f} ns after win)")
        print(f"samp_rise_ns {srise*1e9:.3f}  samp_fall_ns {sfall*1e9:.3f}  samp_width_ns "
              f"{(sfall-srise)*1e9:.3f}  (after the win rise; cycle spread {spread*1e12:.1f} ps)")
        # preset cycle: samp high throughout
        kp = len(PLAN) - 1
        tk = T0 + kp * TREF
        smin = min(v for tt, v in zip(ts, samp) if tk - 0.3e-9 <= tt <= tk + TREF - 1.5e-9)
        if smin < 0.9 * vdd:
            fail(f"preset high but samp fell to {smin:.3f} V")
        print(f"preset_samp_min_v {smin:.3f}")
        print(f"late_charge_fc {max(abs(x) for x in late):.4f}  (largest charge into node A after "
              f"samp falls, any cycle; the loop samples it a cycle late)")
    print(f"\n-- mismatch, node A {vmid:.4f} V, code 63 current nominal {mid_i63*1e6:.2f} uA, "
          f"floor {FLOOR:.2f} of it")
    seed_i63 = [seed_current(workdir, header, netlist, s, vmid, vdd, mid_i63) for s in SEEDS]
    low = [(s, i) for s, i in zip(SEEDS, seed_i63) if not i >= FLOOR * mid_i63]
    print(f"\nworst |offset_d32| {worst['offset_fc']:.4f} fC, worst INL {worst['inl_lsb']:.3f} LSB")
    print(f"zero_lsb = {worst['zero_lsb']:.4f}")
    print(f"inl_lsb = {worst['inl_lsb']:.4f}")
    print(f"carry_dnl_lsb = {worst['carry_dnl_lsb']:.4f}")
    print(f"q_lsb_fc = {mid_lsb:.4f}")
    print(f"dac_pulse_ns = {pw*1e9:.4f}")
    print(f"samp_width_ns = {(sfall-srise)*1e9:.4f}")
    print(f"seed_i63_ratio = {min(seed_i63) / mid_i63:.4f}")
    if low:
        fail("code-63 current under the floor with mismatch: " + ", ".join(
            f"seed {s} {i*1e6:.2f} uA against {FLOOR * mid_i63 * 1e6:.2f} uA" for s, i in low))
    print("cdac_charge: done")


if __name__ == "__main__":
    main()
