import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402

OFFSETS_PS = [-100, -50, -20, -10, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 10, 20, 50, 100]
T_STOP = 5.9e-9                    # both inputs stay high to 6 ns: a cell that leaks sets again
QUIET = (3.4e-9, T_STOP)           # after every pulse has ended
VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(win)", "i(va)"]


def deck(c):
    # fb comes from an inverter as from the retimer; the source leads by its delay (15.7 ps)
    loop = "\n".join(f"alterparam toffps = {o}\nreset\nrun\nwrdata dz_{k}.txt {' '.join(VECTORS)}"
                     for k, o in enumerate(OFFSETS_PS))
    # pump hold: en low, both edges at once
    loop += f"\nalterparam toffps = 0\nalterparam pen = 0\nreset\nrun\nwrdata dz_hold.txt {' '.join(VECTORS)}"
    return f"""* pfd_deadzone: PFD and pump, net charge into node A against the ref-fb offset
.include {c.header}
.include {c.netlist}
.param toffps=0 pen=1
vdd vdd 0 {{vdd}}
vss vss 0 0
vref ref 0 pulse(0 {{vdd}} 2n 20p 20p 3.98n 8n)
vfbi fbi 0 pulse({{vdd}} 0 {{2n+toffps*1p-15.7p}} 20p 20p 3.98n 8n)
Nfb1 fb fbi vdd vdd pmos_lvt nfin=4
Nfb2 fb fbi vss vss nmos_lvt nfin=3
Cref ref 0 {{10f*cfac*wl}}
Cfb fb 0 {{4f*cfac*wl}}
Vpen pump_en 0 {{pen*vdd}}
Xpfd ref fb pump_en up upb dn dnb win vdd vss pfd
Cl1 up 0 {{1f*cfac*wl}}
Cl2 upb 0 {{1f*cfac*wl}}
Cl3 dn 0 {{1f*cfac*wl}}
Cl4 dnb 0 {{1f*cfac*wl}}
Cl5 win 0 {{1f*cfac*wl}}
ib ibias 0 20u
vm vmid 0 {{vdd/2-0.025}}
vpre preset 0 0
va a 0 {{vdd/2-0.025}}
Xcp up upb dn dnb a vmid preset ibias vdd vss cp
* the PFD starts idle: its operating point can settle with a cell already set
.ic v(xpfd.xu)={{vdd}} v(xpfd.xd)={{vdd}} v(upb)={{vdd}} v(xpfd.yd)={{vdd}}
.tran 1p {T_STOP:.3e} 0 2p
.control
{loop}
.endc
.end
"""


def first(edges, start, what):
    later = edges[edges >= start]
    if len(later) == 0:
        raise BenchError(f"no {what} edge after {start:.3e} s")
    return later[0]


def pulse_width(t, v, level):
    """Width of the first pulse between 1.8 and 3.4 ns; 0 when none starts."""
    rise = measure.crossings(t, v, level, rising=True)
    rise = rise[(rise >= 1.8e-9) & (rise <= 3.0e-9)]
    if len(rise) == 0:
        return 0.0
    fall = measure.crossings(t, v, level, rising=False)
    return first(fall[fall <= 3.4e-9], rise[0], "pulse end") - rise[0]


def one_offset(path, vdd):
    t, (ref, fb, up, dn, win, i_a) = measure.read_wrdata(path, ncols=len(VECTORS))
    if t[-1] < 0.999 * T_STOP or not all(np.all(np.isfinite(v)) for v in (ref, fb, i_a)):
        raise BenchError(f"{path.name}: the run does not cover {T_STOP:.1e} s or holds NaN")
    half = vdd / 2
    idle = (t >= 1.5e-9) & (t <= 1.9e-9)
    if max(up[idle].max(), dn[idle].max(), win[idle].max()) > 0.1 * vdd:
        raise BenchError(f"{path.name}: the PFD is not idle before the first edge")
    t_ref = first(measure.crossings(t, ref, half), 1.5e-9, "ref")
    t_fb = first(measure.crossings(t, fb, half), 1.5e-9, "fb")
    base = np.trapezoid(i_a[idle], t[idle]) / (t[idle][-1] - t[idle][0])
    span = (t >= 1.9e-9) & (t <= 3.4e-9)
    charge = np.trapezoid(i_a[span] - base, t[span])   # > 0: sourced into node A (dn)
    widths = [pulse_width(t, v, half) for v in (up, dn, win)]
    quiet = (t >= QUIET[0]) & (t <= QUIET[1])
    stray = max(np.trapezoid((v[quiet] > half).astype(float), t[quiet]) for v in (up, dn, win))
    return t_fb - t_ref, charge, widths, stray


def held(path, vdd):
    """Time any output spends high with en low, from the first edges to the end of the run."""
    t, (ref, fb, up, dn, win, _i_a) = measure.read_wrdata(path, ncols=len(VECTORS))
    if t[-1] < 0.999 * T_STOP or not all(np.all(np.isfinite(v)) for v in (ref, fb, up, dn, win)):
        raise BenchError(f"{path.name}: the run does not cover {T_STOP:.1e} s or holds NaN")
    if len(measure.crossings(t, ref, vdd / 2)) == 0 or len(measure.crossings(t, fb, vdd / 2)) == 0:
        raise BenchError(f"{path.name}: no ref or fb edge")
    span = t >= 1.9e-9
    return max(np.trapezoid((v[span] > vdd / 2).astype(float), t[span]) for v in (up, dn, win))


def main():
    c = Corner()
    (c.dir / "pfd_deadzone.sp").write_text(deck(c))
    run_ngspice(c.dir, "pfd_deadzone.sp",
                outputs=[f"dz_{k}.txt" for k in range(len(OFFSETS_PS))] + ["dz_hold.txt"])
    rows = [one_offset(c.dir / f"dz_{k}.txt", c.vdd) for k in range(len(OFFSETS_PS))]
    lag = np.array([r[0] for r in rows])           # fb - ref, s
    charge = np.array([r[1] for r in rows])        # C
    up, dn, win = (np.array([r[2][k] for r in rows]) for k in range(3))
    stray = max(r[3] for r in rows)
    if not np.all(np.diff(lag) > 0):
        raise BenchError("the measured offsets do not follow the set ones")

    # ref leading (lag > 0) gives up, so the charge must fall as the lag grows
    slope = np.diff(charge) / np.diff(lag)
    wide = (charge[-1] - charge[0]) / (lag[-1] - lag[0])
    small = [k for k in range(len(OFFSETS_PS) - 1)
             if OFFSETS_PS[k] >= -5 and OFFSETS_PS[k + 1] <= 5]
    if wide == 0:
        raise BenchError("no net charge over +-100 ps")
    emit("gain_ua", abs(wide) * 1e6)
    emit("small_gain_ratio_min", min(slope[k] / wide for k in small))
    emit("charge_monotonic", int(np.all(slope < 0)))
    emit("up_pulse_zero_ps", np.interp(0.0, lag, up) * 1e12)
    emit("dn_pulse_zero_ps", np.interp(0.0, lag, dn) * 1e12)
    emit("win_pulse_zero_ps", np.interp(0.0, lag, win) * 1e12)
    emit("charge_zero_fc", np.interp(0.0, lag, charge) * 1e15)
    emit("stray_high_ps", stray * 1e12)
    emit("hold_high_ps", held(c.dir / "dz_hold.txt", c.vdd) * 1e12)
    order = np.argsort(charge)
    emit("zero_charge_lag_ps", np.interp(0.0, charge[order], lag[order]) * 1e12)


if __name__ == "__main__":
    main_guard(main)
