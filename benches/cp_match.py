import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402

POINTS = 9       # settled points across the control window, ends and middle included
SWING = 0.06     # node A's in-cycle swing beyond the window and within a cycle
T_STOP = 5e-9

# windows (s): idle, up alone, dn alone
IDLE = (1.5e-9, 1.88e-9)
UP = (2.3e-9, 2.6e-9)
DN = (3.3e-9, 3.6e-9)


def deck(c, settled, window):
    """Node A sits at va0 from the operating point, steps by dv at 1.9 ns, then up alone
    2.0-2.6 ns, dn alone 3.0-3.6 ns, both 4.0-4.6 ns. ibias is an ideal 20 uA sink."""
    runs = [(v, 0.0) for v in settled] + [(v, d) for v in window for d in (-SWING, SWING)]
    loop = "\n".join(
        f"alterparam va0 = {v:.4f}\nalterparam dv = {d:.4f}\nreset\nrun\n"
        f"wrdata cpm_{k}.txt i(va)" for k, (v, d) in enumerate(runs))
    return runs, f"""* cp_match: pump up and dn currents over node A's window
.include {c.header}
.include {c.netlist}
.param va0=0.3 dv=0
vdd vdd 0 {{vdd}}
vss vss 0 0
ib ibias 0 20u
vm vmid 0 {{vdd/2-0.025}}
vpre preset 0 0
va a 0 pwl(0 {{va0}} 1.9n {{va0}} 1.92n {{va0+dv}} 6n {{va0+dv}})
vu up 0 pwl(0 0 2n 0 2.02n {{vdd}} 2.6n {{vdd}} 2.62n 0 4n 0 4.02n {{vdd}} 4.6n {{vdd}} 4.62n 0)
vub upb 0 pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0 2.6n 0 2.62n {{vdd}} 4n {{vdd}} 4.02n 0 4.6n 0 4.62n {{vdd}})
vd dn 0 pwl(0 0 3n 0 3.02n {{vdd}} 3.6n {{vdd}} 3.62n 0 4n 0 4.02n {{vdd}} 4.6n {{vdd}} 4.62n 0)
vdb dnb 0 pwl(0 {{vdd}} 3n {{vdd}} 3.02n 0 3.6n 0 3.62n {{vdd}} 4n {{vdd}} 4.02n 0 4.6n 0 4.62n {{vdd}})
Xcp up upb dn dnb a vmid preset ibias vdd vss cp
.tran 2p {T_STOP:.3e} 0 10p
.control
{loop}
.endc
.end
"""


def currents(path):
    t, (i,) = measure.read_wrdata(path, ncols=1)
    if t[-1] < 0.999 * T_STOP or not np.all(np.isfinite(i)):
        raise BenchError(f"{path.name}: the run does not cover {T_STOP:.1e} s or holds NaN")

    def mean(window):
        m = (t >= window[0]) & (t <= window[1])
        return np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])

    base = mean(IDLE)
    i_up = -(mean(UP) - base)   # up sinks from node A
    i_dn = mean(DN) - base      # dn sources into node A
    if i_up <= 0 or i_dn <= 0:
        raise BenchError(f"{path.name}: no pump current (up {i_up:.3g} A, dn {i_dn:.3g} A)")
    return i_up, i_dn


def main():
    c = Corner()
    low, high = 0.15, c.vdd - 0.20
    window = [round(v, 4) for v in np.linspace(low, high, POINTS)]
    settled = [round(low - SWING, 4)] + window + [round(high + SWING, 4)]
    runs, text = deck(c, settled, window)
    (c.dir / "cp_match.sp").write_text(text)
    run_ngspice(c.dir, "cp_match.sp", outputs=[f"cpm_{k}.txt" for k in range(len(runs))])

    result = {}
    for k, run in enumerate(runs):
        result[run] = currents(c.dir / f"cpm_{k}.txt")

    def mismatch(run):
        i_up, i_dn = result[run]
        return 200 * (i_dn - i_up) / (i_dn + i_up)

    middle = window[POINTS // 2]
    inner = window[POINTS // 4: POINTS - POINTS // 4]
    emit("icp_up_mid_ua", result[(middle, 0.0)][0] * 1e6)
    emit("icp_dn_mid_ua", result[(middle, 0.0)][1] * 1e6)
    emit("icp_min_ua", min(min(result[(v, 0.0)]) for v in settled) * 1e6)
    emit("icp_max_ua", max(max(result[(v, 0.0)]) for v in settled) * 1e6)
    emit("mismatch_mid_pct", mismatch((middle, 0.0)))
    emit("mismatch_low_pct", mismatch((window[0], 0.0)))
    emit("mismatch_high_pct", mismatch((window[-1], 0.0)))
    emit("mismatch_inner_max_pct", max(abs(mismatch((v, 0.0))) for v in inner))
    emit("mismatch_window_max_pct", max(abs(mismatch((v, 0.0))) for v in window))
    emit("mismatch_swing_ends_max_pct", max(abs(mismatch((v, 0.0))) for v in (settled[0], settled[-1])))
    emit("mismatch_in_cycle_max_pct",
         max(abs(mismatch((v, d))) for v in window for d in (-SWING, SWING)))


if __name__ == "__main__":
    main_guard(main)
