"""The settling run of the two-run form: the loop with behavioural ring and dividers."""
import math

import numpy as np

from bench import BenchError
import loopdeck

# instances of the loop netlist that the behavioural block replaces
REPLACED = ("xvco", "xcml", "xd1", "xd2", "xd3", "xd4", "xrt")
EDGE = 20e-12                      # fb's 10-90 % edge, about the retimer's
K_AMP = 1e7                        # amplitude hold of the quadrature pair, 1/s (w is ~8e8)
# Largest step: the transistor loop's 4 ps. Runs with larger steps stopped on a time step at
# reference and fb edges (doc/failures.md); a run that stops is run again at half the step.
MAXSTEP = "4p"
MAXSTEP_RETRY = "2p"
# At ff_cold the 1.05 us run at 4 ps stopped at the 33rd reference edge (trouble at the
# reference driver's inner node) and was run again whole at 2 ps; it starts at 3 ps there
# (doc/failures.md).
MAXSTEP_FF_COLD = "3p"
# Integer mode first tries a larger step under a charge tolerance of 1e-16 C and trtol = 1, so
# that the truncation-error control sees the PFD's, the pump's and the reference driver's small
# nodes and holds the step small across the edges: 1.2 us runs of the deck at every corner and
# wire load with these settings ran through where larger steps with ngspice's defaults, or with
# a tighter tolerance alone, stopped at the reference driver's nodes (doc/failures.md). A run
# that stops falls back to the steps above.
FAST_STEP = "8p"
FAST_TOLERANCE = " chgtol=1e-16 trtol=1"


def curve_fit(fine, local, vt):
    """(f0, k1, k2, v0): f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2 at the lock point.

    fine: (vtunes, frequencies) of the band over the control window (three points);
    local: (vtunes, frequencies) 15 mV either side of the lock point."""
    (vl, fl), (vf, ff) = local, fine
    if len(vl) != 2 or len(vf) != 3 or not np.all(np.isfinite(np.r_[fl, ff])):
        raise BenchError(f"ring points for the behavioural oscillator: {vl} {fl} {vf} {ff}")
    v0 = 0.5 * (vl[0] + vl[1])
    k1 = (fl[1] - fl[0]) / (vl[1] - vl[0])
    # second divided difference over the window's three points: f'' / 2
    d01 = (ff[1] - ff[0]) / (vf[1] - vf[0])
    d12 = (ff[2] - ff[1]) / (vf[2] - vf[1])
    k2 = (d12 - d01) / (vf[2] - vf[0])
    f0 = 0.5 * (fl[0] + fl[1]) - k2 * (0.5 * (vl[1] - vl[0])) ** 2
    return f0, k1, k2, v0


def osc_div_subckt(vdd, fit, ratio):
    """The behavioural block, ports vtune nmod fb x y vdd vss: a divided phase

        dx/dt = -w y + k (1 - x^2 - y^2) x,   dy/dt = w x + k (1 - x^2 - y^2) y,
        w = 2 pi f(vtune) / nmod,

    and fb high for one ring period after atan2(y, x) passes zero, with 20 ps edges."""
    f0, k1, k2, v0 = fit
    theta_w = 2 * math.pi / ratio          # fb high for one ring period of the division
    w_edge = 2 * math.pi * f0 / ratio      # divided angle per second near lock
    eps = w_edge * EDGE / 2.197            # tanh width for a 10-90 % edge of EDGE
    dv = f"(v(vtune)-{v0:.6f})"
    f = f"({f0:.6e}+({k1:.6e})*{dv}+({k2:.6e})*{dv}*{dv})"
    w = f"(6.283185307*{f}/v(nmod))"
    r2 = "(v(x)*v(x)+v(y)*v(y))"
    r = f"sqrt({r2})"
    u1 = f"(v(y)/{r})"
    u2 = f"(({math.sin(theta_w):.6f}*v(x)-{math.cos(theta_w):.6f}*v(y))/{r})"
    return "\n".join([
        ".subckt osc_div vtune nmod fb x y vdd vss",
        "* divided phase on 1 pF, each current 1e-12 times the node's rate of change (unit",
        "* capacitors would put conductances of 1e11 S beside the transistors' 1e-4 S)",
        f"Bx 0 x I=1e-12*(-{w}*v(y)+{K_AMP:g}*(1-{r2})*v(x))",
        f"By 0 y I=1e-12*({w}*v(x)+{K_AMP:g}*(1-{r2})*v(y))",
        "Cx x 0 1p",
        "Cy y 0 1p",
        f"Bfb fb vss V={vdd}*0.25*(1+tanh({u1}/{eps:.5e}))*(1+tanh({u2}/{eps:.5e}))",
        ".ends osc_div",
    ])


def settle_netlist():
    """The loop subckt with the ring, CML, dividers and retimer replaced: `sabspread_settle`,
    the loop's ports and nmod, and x, y of the behavioural block."""
    text = loopdeck.LOOP_NETLIST.read_text()
    out, found, inside = [], set(), False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt sabspread "):
            inside = True
            out.append(line.replace(".subckt sabspread ", ".subckt sabspread_settle ", 1))
            continue
        if inside and low.startswith("+") and out and out[-1].lower().startswith(
                ".subckt sabspread_settle"):
            out.append(line + " nmod phx phy")
            continue
        if inside and low.startswith(".ends"):
            out.append("xosc vtune nmod fb phx phy vdd vss osc_div")
            out.append(".ends sabspread_settle")
            inside = False
            continue
        name = low.split()[0] if low else ""
        if inside and name in REPLACED:
            found.add(name)
            continue
        if inside:
            out.append(line)
    if found != set(REPLACED):
        raise BenchError(f"loop netlist: instances {sorted(set(REPLACED) - found)} not found")
    head = [x for x in out if x.lower().startswith(".subckt sabspread_settle")]
    if len(head) != 1 or "nmod phx phy" not in "\n".join(out[:3]):
        raise BenchError("loop netlist: the subckt header was not read")
    return "\n".join(out)


def start_angle(fit, ratio, t_fb0):
    """Divided angle at t = 0 that puts fb's first rising edge at t_fb0 at the start's f."""
    w0 = 2 * math.pi * fit[0] / ratio
    return (-w0 * t_fb0) % (2 * math.pi)


def frequency(fit, v):
    f0, k1, k2, v0 = fit
    return f0 + k1 * (v - v0) + k2 * (v - v0) ** 2


def lock_vtune(fit, f_target):
    """vtune where the fitted curve meets f_target: the root nearest the local points' centre.
    The chord through the two local points sits k2 (dv / 2)^2 off the curve at its centre, a
    few hundred ppm at tt, which the loop would otherwise have to pull in from the start."""
    f0, k1, k2, v0 = fit
    c = f0 - f_target
    disc = k1 * k1 - 4 * k2 * c
    if not k1 or disc < 0:
        raise BenchError(f"the fitted ring curve does not reach {f_target / 1e9:.6f} GHz")
    return v0 - 2 * c / (k1 + math.copysign(math.sqrt(disc), k1))


def deck(c, title, *, band, vt0, fit, ratio, p, d, g, t_stop, t_ref0, t_fb0, save, out,
         extra=(), nmod_source=None, maxstep=MAXSTEP, t_en=None, start_modulus=None,
         tolerance=None):
    """A settling-run deck. nmod_source: lines that drive node nmod (default: the ratio).
    start_modulus: the modulus of the first divisions, where it is not the ratio; t_en: when
    pump_en rises (default a quarter period before the first reference edge)."""
    if start_modulus is None:
        theta0 = start_angle(fit, ratio, t_fb0)
    else:
        theta0 = (-2 * math.pi * frequency(fit, vt0) / start_modulus * t_fb0) % (2 * math.pi)
    # at ff_cold the transistor loop's charge tolerance (loopdeck.CHGTOL_COLD): with ngspice's
    # default the run stopped on a time step at the first reference edge
    if tolerance is None:
        tolerance = f" chgtol={loopdeck.CHGTOL_COLD:g}" if c.name == "ff_cold" else ""
    vdd = c.vdd
    lines = [
        f"* sabspread settling run: {title}",
        f".include {c.header}",
        f".include {c.netlist}",
        f".include {loopdeck.LOOP_NETLIST}",
        settle_netlist(),
        osc_div_subckt(vdd, fit, ratio),
        f"Vdd vdd 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        loopdeck.DRIVER,
    ]
    lines += loopdeck.smooth_reference(vdd, t_ref0)
    lines += loopdeck.static("rst", 0)
    # the PFD is held in reset (pump_en low, as the sequencer holds it) until a quarter of a
    # reference period before the first edge, so the pump is idle from the start
    if t_en is None:
        t_en = t_ref0 - loopdeck.T_REF / 4
    lines += loopdeck.static("en", vdd)
    lines += loopdeck.static("pump_en", f"PWL(0 0 {t_en:.4e} 0 {t_en + 20e-12:.4e} {vdd})")
    lines += loopdeck.static("preset", 0) + loopdeck.static("preset_sel", 0)
    lines += loopdeck.logic_sources(vdd, band, p, d, g, 1)
    lines += list(nmod_source or [f"Vnmod nmod 0 {ratio:.9g}"])
    lines += list(extra)
    lines.append("Xloop " + " ".join(loopdeck.PORTS[:-2]) + " vdd 0 nmod phx phy sabspread_settle")
    lines.append(f".ic v(xloop.vtune)={vt0:.5f} v(xloop.a)={vt0:.5f} "
                 f"v(phx)={math.cos(theta0):.6f} v(phy)={math.sin(theta0):.6f}")
    lines += loopdeck.analysis(tolerance, "2p", t_stop, maxstep, out, save)
    return "\n".join(lines) + "\n"


def output_phase(w, nmod=None):
    """Output phase in ring cycles at each time point: nmod times the divided angle's turns."""
    theta = np.unwrap(np.arctan2(w["v(phy)"], w["v(phx)"]))
    if not np.all(np.isfinite(theta)):
        raise BenchError("behavioural phase is not finite")
    n = w["v(nmod)"] if nmod is None else np.full_like(theta, float(nmod))
    turns = np.diff(theta) / (2 * math.pi)
    return np.concatenate([[0.0], np.cumsum(n[:-1] * turns)])


def output_edges(t, phase):
    """Times at which the output phase passes whole cycles (its rising crossings)."""
    k0, k1 = math.ceil(phase[0]), math.floor(phase[-1])
    if k1 - k0 < 10 or np.any(np.diff(phase) < 0):
        raise BenchError("behavioural output phase does not advance")
    return np.interp(np.arange(k0, k1 + 1), phase, t)


def output_wave(t, phase, t_start, t_end, dt=2e-12):
    """The output as cos(2 pi phase) on a uniform grid over the window (for the spectrum)."""
    tu = np.linspace(t_start, t_end, int(round((t_end - t_start) / dt)) + 1)
    return tu, np.cos(2 * math.pi * np.interp(tu, t, phase))
