"""Sample timing of the loop filter's switch (`samp_timing`, design review R11)."""
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, run_ngspice, emit, main_guard, BenchError  # noqa: E402
import bench  # noqa: E402
import measure  # noqa: E402

T_REF = 8e-9
T0 = 6e-9                       # first reference edge; the cycle before it starts the PFD idle
OFFSETS = [0.0, 20e-12, 1e-9, 3e-9, -20e-12, -1e-9, -3e-9]
FB_WIDTH = 0.33e-9              # the retimer's fb pulse is about one ring period wide
EDGE = 20e-12
SEEDS = [11, 23]
SIGMA_1FIN = 0.035
CODE, GAIN = 63, 16


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_points(vdd):
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, off in enumerate(OFFSETS):
        t = T0 + k * T_REF
        ref += [(t, 0.0), (t + EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + EDGE, 0.0)]
        tf = t + off
        fb += [(tf, 0.0), (tf + EDGE, vdd), (tf + FB_WIDTH, vdd), (tf + FB_WIDTH + EDGE, 0.0)]
    return ref, fb


def mismatched_netlist(text, seed):
    """The cells with a threshold offset on every transistor, drawn in file order."""
    rng = np.random.default_rng(seed)
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*(N\S*)\s.*?\bnfin\s*=\s*(\d+)", line, re.I)
        if m:
            dv = rng.normal(0.0, SIGMA_1FIN / np.sqrt(int(m.group(2))))
            head, sep, tail = line.partition("$")
            line = f"{head.rstrip()} delvtrand={dv:.5f} {sep}{tail}".rstrip()
        out.append(line)
    return "\n".join(out) + "\n"


def deck(c, netlist, tag, step=2e-12, options=""):
    vdd = c.vdd
    vmid = vdd / 2 - 0.025
    ref, fb = clock_points(vdd)
    t_stop = T0 + len(OFFSETS) * T_REF - 1e-9
    bits = "\n".join([f"Vd{k} d{k} 0 {((CODE >> k) & 1) * vdd}" for k in range(6)]
                     + [f"Vg{k} g{k} 0 {((GAIN >> k) & 1) * vdd}" for k in range(6)])
    return f"""* sabspread sample timing, {tag}
.include {c.header}
.include {netlist}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpen pump_en 0 {vdd}
Vpre preset 0 0
Vref ref 0 {pwl(ref)}
Vfb fb 0 {pwl(fb)}
{bits}
Xbias en 0 iref_cp iref_dac vbn vmid vcm vdd 0 bias
Xpfd ref fb pump_en up upb dn dnb win vdd 0 pfd
Xcp up upb dn dnb a vmid preset iref_cp vdd 0 cp
Vdac a adac 0
Xdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 adac samp preset iref_dac vdd 0 cdac
Xlf a samp vtune vdd 0 lf
* loop wire loads
Cref ref 0 {{10f*cfac*wl}}
Cfb fb 0 {{4f*cfac*wl}}
Ca a 0 {{10f*cfac*wl}}
Cvt vtune 0 {{6f*cfac*wl}}
Cicp iref_cp 0 {{10f*cfac*wl}}
Cidac iref_dac 0 {{10f*cfac*wl}}
Cvm vmid 0 {{10f*cfac*wl}}
Cup up 0 {{1f*cfac*wl}}
Cupb upb 0 {{1f*cfac*wl}}
Cdn dn 0 {{1f*cfac*wl}}
Cdnb dnb 0 {{1f*cfac*wl}}
Cwin win 0 {{1f*cfac*wl}}
Csamp samp 0 {{1f*cfac*wl}}
* the PFD starts idle: both cells precharged, no pulse
.ic v(a)={vmid:.4f} v(vtune)={vmid:.4f} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(upb)={vdd} v(xpfd.yd)={vdd}
* rshunt: vtune hangs on the hold cap and an open switch for the operating point, as in the loop deck
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 rshunt=1e10 {options}
.tran 1p {t_stop:.4e} 0 {step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {tag}.dat v(win) v(samp) i(Vdac) v(a) v(vtune)
.endc
.end
"""


def stretches(t, mask):
    """(start, end) of each run of True in mask."""
    edges = np.diff(mask.astype(int))
    starts = list(t[1:][edges == 1])
    ends = list(t[1:][edges == -1])
    if mask[0]:
        starts.insert(0, t[0])
    if mask[-1]:
        ends.append(t[-1])
    return list(zip(starts, ends))


def analyse(c, w, tag):
    vdd = c.vdd
    t, win, samp, idac = w["time"], w["v(win)"], w["v(samp)"], np.abs(w["i(Vdac)"])
    t_stop = T0 + len(OFFSETS) * T_REF - 1e-9
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"{tag}: transient ended at {t[-1]:.3e} s of {t_stop:.3e} s")
    if not np.all(np.isfinite(samp)) or not np.all(np.isfinite(idac)):
        raise BenchError(f"{tag}: NaN in the waveform")
    plateau = np.percentile(idac[t > T0 - 1e-9], 90)
    if plateau < 5e-6:
        raise BenchError(f"{tag}: no CDAC current pulse (90th percentile {plateau*1e6:.2f} uA)")
    dac_on = idac > plateau / 2
    win_on = win > vdd / 2
    starts = [T0 + k * T_REF + min(0.0, off) - 0.5e-9 for k, off in enumerate(OFFSETS)]
    bounds = starts + [t[-1]]
    high, overlap, after, pulses, left = [], [], [], [], []
    gap = w["v(a)"] - w["v(vtune)"]
    dt = np.diff(t, append=t[-1])
    for k in range(len(OFFSETS)):
        sel = (t >= bounds[k]) & (t < bounds[k + 1])
        ts = t[sel]
        above = stretches(ts, samp[sel] > 0.9 * vdd)
        high.append(max((e - s for s, e in above), default=0.0))
        clash = sel & (samp > 0.1 * vdd) & (win_on | dac_on)
        overlap.append(float(dt[clash].sum()))
        for s, e in above:
            g0, g1 = np.interp(s, t, gap), np.interp(e, t, gap)
            if abs(g0) > 10e-3:
                left.append(abs(g1 / g0))
        on = stretches(ts, dac_on[sel])
        pulse = max(on, key=lambda r: r[1] - r[0]) if on else None
        if pulse:
            pulses.append(pulse[1] - pulse[0])
        if abs(OFFSETS[k]) < 0.1e-9:
            won = ts[win_on[sel]]
            last_win = won[-1] if len(won) else bounds[k]
            after.append((pulse[1] if pulse else bounds[k]) - last_win)
        print(f"{tag} cycle {k} fb-ref {OFFSETS[k]*1e12:+6.0f} ps: samp high {high[-1]*1e9:.3f} ns, "
              f"overlap {overlap[-1]*1e12:.1f} ps, CDAC pulse "
              + (f"{(pulse[1]-pulse[0])*1e9:.3f} ns" if pulse else "none"), flush=True)
    if not pulses:
        raise BenchError(f"{tag}: no CDAC pulse in any cycle")
    return min(high), max(overlap), min(after), min(pulses), max(left, default=float("nan"))


# Every edge is a PWL source's (bench.PWL_OPTIONS): the runs start at its largest step with the
# charge tolerance that holds the steps small across the edges (at 10 ps, two of the three runs
# at ff_cold and one at tt stalled on the bias block's inner node n1). A stall ("timestep too
# small") is rerun with ngspice's default tolerance at 2 ps, where with 4 ps steps every run had
# stalled at 42 ns, and then with the step halved, twice at most.
STEPS = [(float(bench.PWL_MAXSTEP.rstrip("p")) * 1e-12, bench.PWL_OPTIONS),
         (2e-12, ""), (1e-12, ""), (0.5e-12, "")]


def run_with_retries(c, netlist, tag):
    for attempt, (step, options) in enumerate(STEPS):
        (c.dir / f"{tag}.sp").write_text(deck(c, netlist, tag, step, options))
        try:
            run_ngspice(c.dir, f"{tag}.sp", log_name=f"{tag}_{attempt}.log", outputs=[f"{tag}.dat"])
            return
        except BenchError as exc:
            if not bench.stopped_on_step(exc) or attempt + 1 == len(STEPS):
                raise
            where = re.search(r'time = ([0-9.eE+-]+).*?trouble with node "([^"]*)"', str(exc))
            at = f"at {float(where.group(1))*1e9:.1f} ns, node {where.group(2)}" if where else "see log"
            print(f"{tag}: stalled with {step*1e12:.0f} ps steps ({at}), rerun with "
                  f"{STEPS[attempt + 1][0]*1e12:.1f} ps", flush=True)


def main():
    c = Corner()
    base = c.netlist.read_text()
    runs = [("nominal", str(c.netlist))]
    for seed in SEEDS:
        path = c.dir / f"cells_seed{seed}.spice"
        path.write_text(mismatched_netlist(base, seed))
        runs.append((f"seed{seed}", str(path)))
    # the three runs are independent: side by side, then read in order
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        list(pool.map(lambda run: run_with_retries(c, run[1], run[0]), runs))
    figures = []
    for tag, netlist in runs:
        figures.append(analyse(c, measure.read_table(c.dir / f"{tag}.dat"), tag))
    emit("samp_high_ns", min(f[0] for f in figures) * 1e9)
    emit("overlap_ps", max(f[1] for f in figures) * 1e12)
    emit("dac_after_win_ns", min(f[2] for f in figures) * 1e9)
    emit("dac_pulse_ns", min(f[3] for f in figures) * 1e9)
    print(f"share_left_pct {np.nanmax([f[4] for f in figures]) * 100:.2f}", flush=True)


if __name__ == "__main__":
    main_guard(main)
