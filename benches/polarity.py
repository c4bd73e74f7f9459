"""Open-loop polarity of PFD, pump and ring (`polarity`, design review R1)."""
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, run_ngspice, emit, main_guard, BenchError  # noqa: E402
import measure  # noqa: E402

LEAD = 100e-12
T_REF = 8e-9
CYCLES = 10
BAND = 10  # near 3.0 GHz at tt
T0 = 8e-9  # first reference edge; the ring runs free (and settles from its kick) before it


def main():
    c = Corner()
    vdd = c.vdd
    vmid = vdd / 2 - 0.025
    t_stop = T0 + CYCLES * T_REF
    band_src = "\n".join(f"Vb{k} b{k} 0 {((BAND >> k) & 1) * vdd}" for k in range(5))
    d_src = "\n".join(f"Vd{k} d{k} 0 {((32 >> k) & 1) * vdd}" for k in range(6))
    g_src = "\n".join(f"Vg{k} g{k} 0 {((16 >> k) & 1) * vdd}" for k in range(6))
    deck = f"""* sabspread open-loop polarity (R1): reference leads feedback by 100 ps
.include {c.header}
.include {c.netlist}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpen pump_en 0 {vdd}
Vpre preset 0 0
Vref ref 0 PULSE(0 {vdd} {T0:.4e} 20p 20p 3.98n 8n)
Vfb fb 0 PULSE(0 {vdd} {T0 + LEAD:.4e} 20p 20p 3.98n 8n)
{band_src}
{d_src}
{g_src}
Xbias en 0 iref_cp iref_dac vbn vmid vcm vdd 0 bias
Xpfd ref fb pump_en up upb dn dnb win vdd 0 pfd
Xcp up upb dn dnb a vmid preset iref_cp vdd 0 cp
Xdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset iref_dac vdd 0 cdac
Xlf a samp vtune vdd 0 lf
Xvco vtune b0 b1 b2 b3 b4 ringp ringn tap vdd 0 vco
Ctap tap 0 {{4f*cfac*wl}}
Cda a 0 {{10f*cfac*wl}}
Cdv vtune 0 {{6f*cfac*wl}}
* the PFD starts idle (both cells precharged, no pulse): its operating point can settle with a
* cell already set, which a fixed 100 ps lead then reads as fb leading by 7.9 ns
.ic v(a)={vmid:.4f} v(vtune)={vmid:.4f} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(upb)={vdd} v(xpfd.yd)={vdd}
.options method=trap reltol=1e-3
.tran 2p {t_stop:.4e} 0 4p
.control
run
set wr_singlescale
set wr_vecnames
wrdata polarity.dat v(tap) v(vtune)
.endc
.end
"""
    (c.dir / "polarity.sp").write_text(deck)
    run_ngspice(c.dir, "polarity.sp", outputs=["polarity.dat"])
    w = measure.read_table(c.dir / "polarity.dat")
    t, tap, vt = w["time"], w["v(tap)"], w["v(vtune)"]
    edges = measure.crossings(t, tap, vdd / 2)
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"transient ended at {t[-1]:.3e} s of {t_stop:.3e} s")
    f0 = measure.mean_frequency(edges, T0 - 3e-9, T0)
    f1 = measure.mean_frequency(edges, t_stop - 3e-9, t_stop)
    v0 = float(vt[(t >= T0 - 3e-9) & (t <= T0)].mean())
    v1 = float(vt[t >= t_stop - 3e-9].mean())
    emit("ring_df_mhz", (f1 - f0) / 1e6)
    emit("vtune_dv_mv", (v1 - v0) * 1e3)


if __name__ == "__main__":
    main_guard(main)
