import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402

RATIO = 16
CYCLES = 2                       # division cycles after the first, each checked for one fb edge
BAND_ENDS = ((2.3e9, "2p3"), (3.6e9, "3p6"))

BODY = """Vdd vdd 0 {{vdd}}
Vclk tap 0 PULSE(0 {{vdd}} 0 20p 20p {high:.5g} {period:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Vsel sel 0 {sel}
xd1 tap mo2 0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 0 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 0 rst mo3 o3 vdd 0 div23
xd4 o3 vdd 0 rst mo4 o4 vdd 0 div23
xrt mo1 tap sel fb vdd 0 retime
Ctap tap 0 {{2f*cfac*wl}}
Co1 o1 0 {{1f*cfac*wl}}
Co2 o2 0 {{1f*cfac*wl}}
Co3 o3 0 {{1f*cfac*wl}}
Cm1 mo1 0 {{1f*cfac*wl}}
Cm2 mo2 0 {{1f*cfac*wl}}
Cm3 mo3 0 {{1f*cfac*wl}}
Cm4 mo4 0 {{1f*cfac*wl}}
Cfbw fb 0 {{4f*cfac*wl}}
Cfbg fb 0 {{3f*cfac}}
"""


def run(c, f, sel):
    """Delays from the rising tap edge to mo1's edges, the margin from those edges to the
    retimer's sampling edge (its clock c rising) in % of a period, and whether fb rose once a
    division cycle."""
    period = 1.0 / f
    tag = f"rtm_{f / 1e9:.1f}g_sel{sel}"
    t_stop = 0.6e-9 + (CYCLES + 0.25) * RATIO * period
    deck = (f"* {tag}\n.include {c.header}\n.include {c.netlist}\n.options method=trap\n"
            + BODY.format(high=period / 2 - 20e-12, period=period, sel=c.vdd * sel)
            + f".tran 1p {t_stop:.4e} 0 1p uic\n.control\nrun\n"
            f"wrdata {tag}.txt v(tap) v(mo1) v(xrt.c) v(fb)\n.endc\n.end\n")
    (c.dir / f"{tag}.sp").write_text(deck)
    run_ngspice(c.dir, f"{tag}.sp", outputs=[f"{tag}.txt"])
    t, (tap, mo1, clock, fb) = measure.read_wrdata(c.dir / f"{tag}.txt", ncols=4)
    if t[-1] < 0.999 * t_stop or not all(np.all(np.isfinite(v)) for v in (tap, mo1, clock, fb)):
        raise BenchError(f"{tag}: the run does not cover {t_stop:.3e} s or holds NaN")

    half = c.vdd / 2
    tap_rise = measure.crossings(t, tap, half)
    mo_rise = measure.crossings(t, mo1, half)
    mo_fall = measure.crossings(t, mo1, half, rising=False)
    sample = measure.crossings(t, clock, half)
    fb_rise = measure.crossings(t, fb, half)
    if len(mo_rise) < CYCLES or len(mo_fall) < CYCLES or len(sample) < 2:
        raise BenchError(f"{tag}: the chain or the retimer gave too few edges "
                         f"(mo1 {len(mo_rise)}, c {len(sample)})")

    def delay(edge):
        before = tap_rise[tap_rise < edge]
        if len(before) == 0:
            raise BenchError(f"{tag}: a mo1 edge before the first tap edge")
        return edge - before[-1]

    margin = min(np.min(np.abs(sample - e)) for e in np.concatenate([mo_rise, mo_fall]))
    fb_rise = fb_rise[fb_rise > mo_rise[0]]      # edges before the first mo1 pulse are start-up
    fb_once = len(fb_rise) >= CYCLES and bool(np.all(np.abs(np.diff(fb_rise) / period - RATIO) < 0.25))
    return (np.mean([delay(e) for e in mo_rise]), np.mean([delay(e) for e in mo_fall]),
            100 * margin / period, fb_once)


def main():
    c = Corner()
    for f, label in BAND_ENDS:
        for sel in (0, 1):
            rise, fall, margin, fb_once = run(c, f, sel)
            if sel == 0:
                emit(f"mo1_rise_delay_ps_{label}", rise * 1e12)
                emit(f"mo1_fall_delay_ps_{label}", fall * 1e12)
            emit(f"margin_sel{sel}_pct_{label}", margin)
            emit(f"fb_once_sel{sel}_{label}", int(fb_once))


if __name__ == "__main__":
    main_guard(main)
