"""The closed transistor loop as an ngspice deck, for the loop and frac benches."""
import math
import pathlib

from bench import ROOT, BenchError

LOOP_NETLIST = ROOT / "build" / "netlist" / "sabspread.spice"
F_REF = 125e6
T_REF = 1.0 / F_REF
PORTS = ("ref en pump_en preset preset_sel rst sel b0 b1 b2 b3 b4 p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 "
         "g0 g1 g2 g3 g4 g5 fb early cap outp outn vdd vss").split()


R_LOGIC = 5e3                      # static bits: about the on-resistance of a 2-fin kit inverter
# Charge tolerance of the truncation-error control at ff_cold. ngspice's default (1e-14 C) is
# above the whole charge of most nodes here (a few fF at 0.7 V), so the error control never
# shortened a step on them and only the largest step held the divider's and retimer's clock
# edges. At ff_cold the runs then stopped at a tap edge with "timestep too small"; 1e-16 C
# still stopped the loop bench at 79 ns. 1e-17 C with 4 ps steps runs through and costs about
# 0.7 of the time of 1e-18 C with 3 ps. The other corners run through with the default and
# keep it, because the ring curves that set the start are taken with it (doc/failures.md).
CHGTOL_COLD = 1e-17

# Two kit inverters: the second drives 10-20 fF of line and the inputs behind it with edges
# near 20 ps at tt (the reference's edge rate).
DRIVER = """\
.subckt bench_drv in out vdd vss
Ndrv1p mid in vdd vdd pmos_lvt nfin=4
Ndrv1n mid in vss vss nmos_lvt nfin=3
Ndrv2p out mid vdd vdd pmos_lvt nfin=14
Ndrv2n out mid vss vss nmos_lvt nfin=10
.ends bench_drv"""


def driven(name, source):
    """An ideal source on name_s and the bench driver from it onto the loop's input `name`."""
    return [f"V{name} {name}_s 0 {source}", f"Xdrv_{name} {name}_s {name} vdrv 0 bench_drv"]


def static(name, level):
    """A static logic bit at its level through the bench's source impedance."""
    return [f"V{name} {name}_s 0 {level}", f"R{name} {name}_s {name} {R_LOGIC:g}"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


REF_EDGE = 20e-12                  # the reference's 10-90 % edge (specification)


def smooth_reference(vdd, t_ref0):
    """The reference through the bench driver: a square of 20 ps edges (10-90 %) from its first
    rising edge at t_ref0, made smooth (tanh of a sine) rather than a PULSE source, whose corners
    are breakpoints: the fractional deck with doubled wires stopped with "timestep too small" at
    the start of a PULSE edge (doc/failures.md)."""
    w = 2 * math.pi * F_REF
    eps = w * REF_EDGE / 2.197             # tanh(x / eps) goes 10-90 % over +-1.0986 eps
    return [f"Bref ref_s 0 V={vdd}*0.5*(1+tanh(sin({w:.9e}*(time-{t_ref0:.6e}))/{eps:.5e}))"
            f"*u(time-{t_ref0 - T_REF / 4:.6e})",
            "Xdrv_ref ref_s ref vdrv 0 bench_drv"]


def logic_sources(vdd, band, p, d, g, sel):
    """Static logic inputs (band, divider, CDAC code and gain, sel) at their levels.

    p, d may be None when the RTL drives them in co-simulation."""
    lines = []
    for k, b in enumerate(bits(band, 5)):
        lines += static(f"b{k}", b * vdd)
    if p is not None:
        for k, b in enumerate(bits(p, 4)):
            lines += static(f"p{k}", b * vdd)
    if d is not None:
        for k, b in enumerate(bits(d, 6)):
            lines += static(f"d{k}", b * vdd)
    for k, b in enumerate(bits(g, 6)):
        lines += static(f"g{k}", b * vdd)
    # sel also supplies the retimer's clock inverter, so it gets a driver, not a resistor
    lines += driven("sel", sel * vdd)
    return lines


def deck(corner, title, *, band, p, d, g, sel, t_stop, t_rst, t_ref0, ic, save, out,
         extra=(), step="2p", maxstep="6p", ref_lines=None, pump_en=None):
    """Text of a closed-loop deck.

    t_rst: time the divider's reset falls; t_ref0: time of the first reference rising edge;
    ic: {node: volts} initial conditions (hierarchical node names); save: vectors to write
    into `out` with wrdata; ref_lines: the lines that drive node ref in place of the smooth
    square from t_ref0; pump_en: its source (default high)."""
    if not LOOP_NETLIST.exists():
        raise BenchError(f"{LOOP_NETLIST} is missing: run `make netlist` first")
    vdd = corner.vdd
    tolerance = f" chgtol={CHGTOL_COLD:g}" if corner.name == "ff_cold" else ""
    lines = [
        f"* sabspread closed loop: {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {LOOP_NETLIST}",
        f"Vdd vdd 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        DRIVER,
    ]
    lines += smooth_reference(vdd, t_ref0) if ref_lines is None else list(ref_lines)
    lines += driven("rst", f"PWL(0 {vdd} {t_rst:.6e} {vdd} {t_rst + 20e-12:.6e} 0)")
    lines += static("en", vdd) + static("pump_en", vdd if pump_en is None else pump_en)
    lines += static("preset", 0)
    lines += static("preset_sel", 0)
    lines += logic_sources(vdd, band, p, d, g, sel)
    lines += list(extra)
    lines.append("Xloop " + " ".join(PORTS[:-2]) + " vdd 0 sabspread")
    if ic:
        lines.append(".ic " + " ".join(f"v({n})={v:.5f}" for n, v in ic.items()))
    lines += analysis(tolerance, step, t_stop, maxstep, out, save)
    return "\n".join(lines) + "\n"


def analysis(tolerance, step, t_stop, maxstep, out, save):
    """The closing lines of a closed-loop deck: options, transient and the waveforms written."""
    return [
        f".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 rshunt=1e10{tolerance}",
        f".tran {step} {t_stop:.6e} 0 {maxstep}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {out} " + " ".join(save),
        ".endc",
        ".end",
    ]


def write(folder, name, text):
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path
