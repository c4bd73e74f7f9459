"""Retimer margin on both tap edges at both band ends and where the sequencer reads cap (R6)."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402
import ringcurve  # noqa: E402

RATIO = 16
CYCLES = 2                       # division cycles after the first, each checked for one fb edge
BAND_ENDS = ((2.3e9, "2p3"), (3.6e9, "3p6"))
RESET_BAND = 16                  # seq reads cap at this band with node A at vmid

# Capture sweep: the retimer alone, d an ideal one-period pulse every SWEEP_SPACING tap periods
# at a delay after the rising tap edge that steps across the whole period.
F_SWEEP = 3.0e9
SWEEP_STEP = 10e-12
SWEEP_SPACING = 8
SWEEP_START = 1e-9
EDGE = 15e-12                    # d's ideal edges

BODY = """Vdd vdd 0 {{vdd}}
Vclk tap 0 PULSE(0 {{vdd}} 0 20p 20p {high:.5g} {period:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Vsel sel 0 {sel}
xd1 tap mo2 0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 0 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 0 rst mo3 o3 vdd 0 div23
xd4 o3 vdd 0 rst mo4 o4 vdd 0 div23
xrt mo1 tap sel fb cap vdd 0 retime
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
Ccap cap 0 {{20f*cfac*wl}}
"""

SWEEP_BODY = """Vdd vdd 0 {{vdd}}
Vclk tap 0 PULSE(0 {{vdd}} {t0:.5g} 20p 20p {high:.5g} {period:.5g})
Vd d 0 PWL({pwl})
Vsel sel 0 {sel}
xrt d tap sel fb cap vdd 0 retime
Ctap tap 0 {{2f*cfac*wl}}
Cfbw fb 0 {{4f*cfac*wl}}
Cfbg fb 0 {{3f*cfac}}
Ccap cap 0 {{20f*cfac*wl}}
"""


def simulate(c, tag, body, t_stop, vectors):
    deck = (f"* {tag}\n.include {c.header}\n.include {c.netlist}\n.options method=trap\n"
            + body + f".tran 1p {t_stop:.4e} 0 1p uic\n.control\nrun\n"
            f"wrdata {tag}.txt {' '.join(vectors)}\n.endc\n.end\n")
    (c.dir / f"{tag}.sp").write_text(deck)
    run_ngspice(c.dir, f"{tag}.sp", outputs=[f"{tag}.txt"])
    t, values = measure.read_wrdata(c.dir / f"{tag}.txt", ncols=len(vectors))
    if t[-1] < 0.999 * t_stop or not all(np.all(np.isfinite(v)) for v in values):
        raise BenchError(f"{tag}: the run does not cover {t_stop:.3e} s or holds NaN")
    return t, values


def level(t, v, when, vdd, tag):
    """A logic level read at the times `when`; a level between 20 and 80 % of vdd is refused."""
    x = np.interp(when, t, v) / vdd
    if np.any((x > 0.2) & (x < 0.8)):
        raise BenchError(f"{tag}: cap between levels ({np.round(x, 2)} of vdd)")
    return (x > 0.5).astype(int)


def margin_to(sample, edges):
    return min(np.min(np.abs(sample - e)) for e in edges)


def run(c, f, sel, label):
    """Delays from the rising tap edge to mo1's edges, the margin from those edges to the
    retimer's sampling edge (its clock c rising) in % of a period, whether fb rose once a
    division cycle, the sampling edge to fb's rise, and cap read before each mo1 edge after the
    first."""
    period = 1.0 / f
    tag = f"rtm_{label}_sel{sel}"
    t_stop = 0.6e-9 + (CYCLES + 0.25) * RATIO * period
    body = BODY.format(high=period / 2 - 20e-12, period=period, sel=c.vdd * sel)
    t, (tap, mo1, clock, fb, cap) = simulate(
        c, tag, body, t_stop, ["v(tap)", "v(mo1)", "v(xrt.c)", "v(fb)", "v(cap)"])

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

    margin = margin_to(sample, np.concatenate([mo_rise, mo_fall]))
    fb_rise = fb_rise[fb_rise > mo_rise[0]]      # edges before the first mo1 pulse are start-up
    fb_once = len(fb_rise) >= CYCLES and bool(np.all(np.abs(np.diff(fb_rise) / period - RATIO) < 0.25))
    if len(fb_rise) == 0:
        raise BenchError(f"{tag}: no fb edge after the first mo1 pulse")
    fb_delay = np.mean([e - sample[sample < e][-1] for e in fb_rise])
    caps = level(t, cap, mo_rise[1:] - 0.1 * period, c.vdd, tag)
    return (np.mean([delay(e) for e in mo_rise]), np.mean([delay(e) for e in mo_fall]),
            100 * margin / period, fb_once, fb_delay, caps)


def sweep(c, sel):
    """cap and the margin of edge `sel` for each delay of d after the rising tap edge."""
    period = 1.0 / F_SWEEP
    delays = np.arange(5e-12, period, SWEEP_STEP)
    spacing = SWEEP_SPACING * period
    points = [(0.0, 0.0)]
    for k, dl in enumerate(delays):
        rise = SWEEP_START + k * spacing + dl
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, c.vdd),
                   (rise + period - EDGE / 2, c.vdd), (rise + period + EDGE / 2, 0.0)]
    t_stop = SWEEP_START + len(delays) * spacing
    pwl = " ".join(f"{a:.6e} {b:.4g}" for a, b in points)
    tag = f"rtm_sweep_sel{sel}"
    body = SWEEP_BODY.format(t0=SWEEP_START - period, high=period / 2 - 20e-12, period=period,
                             pwl=pwl, sel=c.vdd * sel)
    t, (clock, cap) = simulate(c, tag, body, t_stop, ["v(xrt.c)", "v(cap)"])

    sample = measure.crossings(t, clock, c.vdd / 2)
    margins = []
    for k, dl in enumerate(delays):
        rise = SWEEP_START + k * spacing + dl
        margins.append(100 * margin_to(sample, [rise, rise + period]) / period)
    caps = level(t, cap, SWEEP_START + (np.arange(len(delays)) + 1) * spacing - 0.1 * period,
                 c.vdd, tag)
    return delays, np.array(margins), caps


def reset_band_frequency(c):
    """The ring's frequency at the reset band and vmid, with the loop's loads on it."""
    vmid = c.vdd / 2 - 0.025
    curve = ringcurve.curve(c.header, c.netlist, str(c.dir / "ring"), [RESET_BAND], [vmid],
                            name="reset_band")
    return float(curve[RESET_BAND][1][0])


def edges(c, f, label):
    """Both sel runs of the chain at f, and whether cap names the edge with the margin."""
    margins, caps = {}, []
    for sel in (0, 1):
        rise, fall, margin, fb_once, fb_delay, cap = run(c, f, sel, label)
        if sel == 0:
            emit(f"mo1_rise_delay_ps_{label}", rise * 1e12)
            emit(f"mo1_fall_delay_ps_{label}", fall * 1e12)
        emit(f"margin_sel{sel}_pct_{label}", margin)
        emit(f"fb_once_sel{sel}_{label}", int(fb_once))
        emit(f"fb_delay_ps_sel{sel}_{label}", fb_delay * 1e12)
        margins[sel] = margin
        caps.extend(cap)
    # cap is the edge it asks for: 1 the falling edge, 0 the rising edge
    steady = len(set(caps)) == 1
    emit(f"cap_{label}", caps[-1])
    emit(f"cap_steady_{label}", int(steady))
    emit(f"cap_choice_ok_{label}", int(steady and margins[caps[-1]] >= margins[1 - caps[-1]]))


def sweeps(c):
    """Both sel sweeps at F_SWEEP: where cap flips and the margin of the edge it names."""
    delays, margins, caps = {}, {}, {}
    for sel in (0, 1):
        delays[sel], margins[sel], caps[sel] = sweep(c, sel)
    if np.any(caps[0] != caps[1]):
        raise BenchError("sweep: cap depends on sel")
    cap = caps[1]
    flips = np.flatnonzero(np.diff(cap)) + 1
    emit("sweep_cap_flips", len(flips))
    for k, n in enumerate(flips[:2]):
        emit(f"sweep_flip{k + 1}_ps", delays[1][n] * 1e12)
    chosen = np.where(cap == 1, margins[1], margins[0])
    best = np.maximum(margins[0], margins[1])
    emit("sweep_chosen_margin_min_pct", np.min(chosen))
    emit("sweep_margin_lost_max_pct", np.max(best - chosen))


def main():
    c = Corner()
    for f, label in BAND_ENDS:
        edges(c, f, label)
    sweeps(c)

    # Where the sequencer chooses the edge. No sweep here: at 1.3 GHz (ss_hot) it would take
    # five times as long as the one at 3.0 GHz, and the capture's flips are set in ps by its RC.
    f_reset = reset_band_frequency(c)
    emit("f_reset_band_ghz", f_reset / 1e9)
    edges(c, f_reset, "b16")


if __name__ == "__main__":
    main_guard(main)
