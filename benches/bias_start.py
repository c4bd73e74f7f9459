import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402

T_ON = 10e-9
T_OFF = 310e-9
T_STOP = 400e-9
SETTLE = 0.02            # share of the final value that counts as settled


def deck(c):
    # each current output feeds a consumer diode as in the pump; vbn drives the CML tail's gate
    return f"""* bias_start: start-up and shut-down of the bias block
.include {c.header}
.include {c.netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 pwl(0 0 {T_ON:.3e} 0 {T_ON + 20e-12:.5e} {{vdd}} {T_OFF:.3e} {{vdd}} {T_OFF + 20e-12:.5e} 0)
Xb en 0 icp idac vbn vmid vcm vdd vss bias
Npc icpd icpd vdd vdd pmos_lvt nfin=5
Npd idacd idacd vdd vdd pmos_lvt nfin=5
vmcp icpd icp 0
vmdac idacd idac 0
Ntail vdd vbn vss vss nmos_lvt nfin=40
vmeas vmid vmidl 0
Cw1 icp 0 {{10f*cfac*wl}}
Cw2 idac 0 {{10f*cfac*wl}}
Cw3 vbn 0 {{10f*cfac*wl}}
Cw4 vmidl 0 {{10f*cfac*wl}}
Cw5 vcm 0 {{10f*cfac*wl}}
.tran 10p {T_STOP:.3e} 0 100p
.control
run
wrdata bias_start.txt v(en) i(vmcp) i(vmdac) v(vbn) v(vmid) v(vcm) i(vdd)
.endc
.end
"""


def main():
    c = Corner()
    (c.dir / "bias_start.sp").write_text(deck(c))
    run_ngspice(c.dir, "bias_start.sp", outputs=["bias_start.txt"])
    t, (en, i_cp, i_dac, vbn, vmid, vcm, i_dd) = measure.read_wrdata(c.dir / "bias_start.txt",
                                                                     ncols=7)
    if t[-1] < 0.999 * T_STOP or not all(np.all(np.isfinite(v)) for v in (i_cp, i_dac, vbn, i_dd)):
        raise BenchError(f"the run does not cover {T_STOP:.1e} s or holds NaN")

    t_en = measure.crossings(t, en, c.vdd / 2)
    if len(t_en) == 0:
        raise BenchError("en never rose")
    t_en = t_en[0]
    on = (t > T_OFF - 20e-9) & (t < T_OFF - 1e-9)
    off = t > T_STOP - 10e-9

    # settled: the last time before en falls that the output is off its final value by 2 %
    start = 0.0
    for v in (i_cp, i_dac, vbn):
        final = v[on].mean()
        away = np.nonzero((t > t_en) & (t < T_OFF - 1e-9) & (np.abs(v - final) > SETTLE * abs(final)))[0]
        start = max(start, (t[away[-1]] - t_en) if len(away) else 0.0)

    emit("startup_ns", start * 1e9)
    emit("iref_cp_ua", i_cp[on].mean() * 1e6)
    emit("iref_dac_ua", i_dac[on].mean() * 1e6)
    emit("vbn_v", vbn[on].mean())
    emit("vmid_v", vmid[on].mean())
    emit("vcm_v", vcm[on].mean())
    emit("supply_on_ua", abs(i_dd[on].mean()) * 1e6)
    emit("supply_off_ua", abs(i_dd[off].mean()) * 1e6)
    emit("iref_cp_off_na", abs(i_cp[off].mean()) * 1e9)


if __name__ == "__main__":
    main_guard(main)
