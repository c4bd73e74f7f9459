import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402

V_LO = 0.15                      # control window, as in benches/lib/fit.py
V_HI_BELOW = 0.20
T_PRESET = 5e-9
T_STOP = 8e-6
TAIL = 200e-9                    # final level: mean over the run's last 200 ns
TOLERANCE = 1e-3
FLAT = 0.2e-3                    # the tail must move less than this, or the run was too short
T_REF = 8e-9
RACE = (4 * T_REF, 36 * T_REF)   # a comparison's race: reference edges 0 to 32 after the hold


def targets(vdd):
    """Middle and quarter point of the control window at this supply."""
    v_lo, v_hi = V_LO, vdd - V_HI_BELOW
    return 0.5 * (v_lo + v_hi), v_lo + 0.25 * (v_hi - v_lo)


def circuit(vdd, sel, preset):
    """Bias, idle pump and loop filter with samp held high, as during band search.

    preset is the source text of the preset bit; sel the level of preset_sel (0 or 1)."""
    return [
        f"Vdd vdd 0 {vdd}",
        f"Vpsel psel 0 {sel * vdd}",
        f"Vpre preset 0 {preset}",
        f"Vsamp samp 0 {vdd}",
        "Xbias vdd psel iref_cp iref_dac vbn vpre vcm vdd 0 bias",
        "Xcp 0 vdd 0 vdd a vpre preset iref_cp vdd 0 cp",
        "Xlf a samp vtune vdd 0 lf",

        # loads of the loop: wires, the CDAC's mirror and the CML tail
        "Nld_dac iref_dac iref_dac vdd vdd pmos_lvt nfin=2",
        "Ntail vdd vbn 0 0 nmos_lvt nfin=88",
        "Cw_a a 0 {10f*cfac*wl}", "Cw_vpre vpre 0 {10f*cfac*wl}",
        "Cw_icp iref_cp 0 {10f*cfac*wl}", "Cw_idac iref_dac 0 {10f*cfac*wl}",
        "Cw_vbn vbn 0 {10f*cfac*wl}", "Cw_vcm vcm 0 {10f*cfac*wl}",
        "Cw_preset preset 0 {20f*cfac*wl}", "Cw_psel psel 0 {20f*cfac*wl}",
    ]


def deck(c, sel, start):
    rise = f"pwl(0 0 {T_PRESET:.3e} 0 {T_PRESET + 20e-12:.5e} {c.vdd})"
    return "\n".join(
        [f"* preset_level: node A preset through the pump's switch, preset_sel = {sel}",
         f".include {c.header}", f".include {c.netlist}"]
        + circuit(c.vdd, sel, rise)
        + [f".ic v(a)={start:.4f} v(xlf.n1)={start:.4f} v(vtune)={start:.4f}",
           f".tran 10p {T_STOP:.3e} 0 5n",
           ".control", "run", f"wrdata preset_{sel}.txt v(a) v(vtune)", ".endc", ".end", ""])


def settle(c, sel, start):
    name = f"preset_{sel}"
    (c.dir / f"{name}.sp").write_text(deck(c, sel, start))
    run_ngspice(c.dir, f"{name}.sp", outputs=[f"{name}.txt"])
    t, (a, vtune) = measure.read_wrdata(c.dir / f"{name}.txt", ncols=2)
    if t[-1] < 0.999 * T_STOP or not (np.all(np.isfinite(a)) and np.all(np.isfinite(vtune))):
        raise BenchError(f"{name}: the run does not cover {T_STOP:.1e} s or holds NaN")

    tail = t > T_STOP - TAIL
    level = a[tail].mean()
    if np.ptp(a[tail]) > FLAT or abs(vtune[tail].mean() - level) > FLAT:
        raise BenchError(f"{name}: node A or vtune still moves at the end of the run")

    away = np.nonzero((t > T_PRESET) & (np.abs(a - level) > TOLERANCE))[0]
    if len(away) == 0:
        raise BenchError(f"{name}: node A starts within {TOLERANCE * 1e3:g} mV of its level")

    race = (t >= T_PRESET + RACE[0]) & (t <= T_PRESET + RACE[1])
    race_error = np.trapezoid(vtune[race] - level, t[race]) / (t[race][-1] - t[race][0])
    return level, t[away[-1]] - T_PRESET, race_error


def main():
    c = Corner()
    vmid, v_quarter = targets(c.vdd)

    # sel 0 from the window's low end, sel 1 from vmid, where the search leaves node A
    level_mid, settle_mid, _ = settle(c, 0, V_LO)
    level_quarter, settle_quarter, race_quarter = settle(c, 1, vmid)

    emit("level_vmid_v", level_mid)
    emit("level_quarter_v", level_quarter)
    emit("vmid_window_v", vmid)
    emit("quarter_window_v", v_quarter)
    emit("vmid_error_mv", (level_mid - vmid) * 1e3)
    emit("quarter_error_mv", (level_quarter - v_quarter) * 1e3)
    emit("settle_vmid_ns", settle_mid * 1e9)
    emit("settle_quarter_ns", settle_quarter * 1e9)
    emit("quarter_race_error_mv", race_quarter * 1e3)


if __name__ == "__main__":
    main_guard(main)
