import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, BenchError, run_ngspice, emit, main_guard  # noqa: E402
import measure  # noqa: E402

MARGIN = 1.2          # chain clock against the ring's rail frequency (R4)
PERIODS = 5           # output periods checked at the required clock
STEP = 1.15           # frequency step of the cells' search
CELL_STEPS = 8
CELL_PERIODS = 6

CHAIN = """Vdd vdd 0 {{vdd}}
Vclk clk 0 PULSE(0 {{vdd}} 0 20p 20p {high:.5g} {period:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
{bits}
Vsel sel 0 0
xd1 clk mo2 p0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 p1 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 p2 rst mo3 o3 vdd 0 div23
xd4 o3 vdd p3 rst mo4 o4 vdd 0 div23
xrt mo1 clk sel fb cap vdd 0 retime
Cclk clk 0 {{2f*cfac*wl}}
Co1 o1 0 {{1f*cfac*wl}}
Co2 o2 0 {{1f*cfac*wl}}
Co3 o3 0 {{1f*cfac*wl}}
Cm1 mo1 0 {{1f*cfac*wl}}
Cm2 mo2 0 {{1f*cfac*wl}}
Cm3 mo3 0 {{1f*cfac*wl}}
Cm4 mo4 0 {{1f*cfac*wl}}
Cfb fb 0 {{4f*cfac*wl}}
"""

# band 0 at vtune = 0, tap loaded by the chain and retimer; without the CML on ringp and ringn
# the ring runs a little faster, so the required clock errs high
RAIL = """Vdd vdd 0 {vdd}
Vvt vtune 0 0
Vrst rst 0 0
Vsel sel 0 0
Vp p0 0 0
xvco vtune 0 0 0 0 0 ringp ringn tap vdd 0 vco
Ctap tap 0 {2f*cfac*wl}
Crp ringp 0 {2f*cfac*wl}
Crn ringn 0 {2f*cfac*wl}
xd1 tap mo2 p0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 p0 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 p0 rst mo3 o3 vdd 0 div23
xd4 o3 vdd p0 rst mo4 o4 vdd 0 div23
xrt mo1 tap sel fb cap vdd 0 retime
Co1 o1 0 {1f*cfac*wl}
Cm1 mo1 0 {1f*cfac*wl}
Cm2 mo2 0 {1f*cfac*wl}
"""

# one cell alone; 0.4 fF stands in for the next cell's clock gates
CELL = """Vdd vdd 0 {{vdd}}
Vclk clk 0 PULSE(0 {{vdd}} 0 20p 20p {high:.5g} {period:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.3n {{vdd}} 0.32n 0)
Vmi mi 0 {modin}
Vp p 0 {modin}
xd clk mi p rst mo o vdd 0 {cell}
Co o 0 {{1f*cfac*wl}}
Cm mo 0 {{1f*cfac*wl}}
Cnx o 0 0.4f
"""


class Runner:
    def __init__(self, corner):
        self.c = corner
        self.count = 0

    def transient(self, tag, body, t_stop, vector):
        self.count += 1
        name = f"divchain_{tag}"
        deck = (f"* {name}\n.include {self.c.header}\n.include {self.c.netlist}\n"
                f".options method=trap\n{body}\n.tran 1p {t_stop:.4e} 0 1p uic\n"
                f".control\nrun\nwrdata {name}.txt {vector}\n.endc\n.end\n")
        (self.c.dir / f"{name}.sp").write_text(deck)
        run_ngspice(self.c.dir, f"{name}.sp", outputs=[f"{name}.txt"])
        t, (v,) = measure.read_wrdata(self.c.dir / f"{name}.txt", ncols=1)
        if t[-1] < 0.999 * t_stop or not np.all(np.isfinite(v)):
            raise BenchError(f"{name}: the run does not cover {t_stop:.3e} s or holds NaN")
        return t, v


def divides(t, v, vdd, period, ratio, count, release):
    """True when `count` output periods, from the second rising edge after the reset's release,
    each last `ratio` clock periods (within a quarter period)."""
    edges = measure.crossings(t, v, vdd / 2)
    edges = edges[edges > release][1:]
    if len(edges) < count + 1:
        return False
    return bool(np.all(np.abs(np.diff(edges[:count + 1]) / period - ratio) < 0.25))


def chain_ok(run, vdd, f, word, count):
    period = 1.0 / f
    ratio = 16 + word
    bits = "\n".join(f"Vp{k} p{k} 0 {vdd if (word >> k) & 1 else 0}" for k in range(4))
    body = CHAIN.format(high=period / 2 - 20e-12, period=period, bits=bits)
    t_stop = 0.6e-9 + (count + 2.5) * ratio * period
    t, v = run.transient(f"p{word}_{f / 1e9:.2f}g", body, t_stop, "v(mo1)")
    return divides(t, v, vdd, period, ratio, count, 0.52e-9)


def cell_ok(run, vdd, cell, f, by_three):
    period = 1.0 / f
    ratio = 3 if by_three else 2
    body = CELL.format(high=period / 2 - 20e-12, period=period, modin=vdd if by_three else 0,
                       cell=cell)
    t_stop = 0.4e-9 + (CELL_PERIODS + 3) * ratio * period
    t, v = run.transient(f"{cell}_d{ratio}_{f / 1e9:.2f}g", body, t_stop, "v(o)")
    return divides(t, v, vdd, period, ratio, CELL_PERIODS, 0.32e-9)


def main():
    c = Corner()
    run = Runner(c)
    if ".subckt vco" not in c.netlist.read_text().lower():
        raise BenchError("the netlist holds no vco: the rail frequency cannot be measured")

    t, tap = run.transient("rail", RAIL, 6e-9, "v(tap)")
    edges = measure.crossings(t, tap, c.vdd / 2)
    f_rail = measure.mean_frequency(edges, 2e-9, 6e-9)
    required = MARGIN * f_rail
    emit("f_rail_ghz", f_rail / 1e9)
    emit("f_required_ghz", required / 1e9)

    ok_16 = chain_ok(run, c.vdd, required, 0, PERIODS)
    ok_31 = chain_ok(run, c.vdd, required, 15, PERIODS)
    emit("chain_ok_n16", int(ok_16))
    emit("chain_ok_n31", int(ok_31))

    # each cell alone, /2 and /3, from the rate it needs in the chain up
    for cell, needed in (("div23_tspc", required), ("div23", required / 2)):
        best, f, lower_bound = 0.0, needed, 1
        for _ in range(CELL_STEPS):
            if 1.0 / f / 2 - 20e-12 < 8e-12:
                break
            if not (cell_ok(run, c.vdd, cell, f, False) and cell_ok(run, c.vdd, cell, f, True)):
                lower_bound = 0
                break
            best = f
            f *= STEP
        emit(f"{cell}_fmax_ghz", best / 1e9)
        emit(f"{cell}_fmax_lower_bound", lower_bound)
    emit("runs", run.count)


if __name__ == "__main__":
    main_guard(main)
