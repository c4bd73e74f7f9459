import concurrent.futures
import math
import pathlib
import re
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
BENCHES = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(BENCHES))
import bench  # noqa: E402
import measure  # noqa: E402
import ringcurve  # noqa: E402
from cdac_charge import integrate, pwl  # noqa: E402
import preset_level  # noqa: E402

F_REF = 125e6
V_LO = 0.15
V_HI_BELOW = 0.20
NBANDS = 32
F_RING = 3.0e9                   # ring noise and divider delay are taken here
NOISE_DEC = 4                    # noise_f: 1 kHz .. 1 GHz, four points a decade
RING_NODES = ("ringp", "s1n", "s2p", "ringn", "s1p", "s2n")   # in order of phase, T/6 apart
KICKS = 24
KICK_SPACING = 5                 # ring periods between kicks
KICK_CHARGE = 1e-15
ISF_PHASES = 24                  # .noise bias points a period
RING_RUNS = 2                    # ngspice processes for the ring curves (ring_curves)


class FitError(RuntimeError):
    """A fit step that failed or cannot be read."""


# SPICE NUMBERS AND THE LOOP FILTER

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}



def cross(t, x, th, t0, t1, rise):
    """First crossing of th in [t0, t1], rising or falling, linearly interpolated; None if none."""
    m = (t >= t0) & (t <= t1)
    tt, xx = t[m], x[m]
    s = (xx[:-1] < th) & (xx[1:] >= th) if rise else (xx[:-1] > th) & (xx[1:] <= th)
    i = np.where(s)[0]
    if len(i) == 0:
        return None
    i = i[0]
    return tt[i] + (th - xx[i]) * (tt[i + 1] - tt[i]) / (xx[i + 1] - xx[i])

def spice_number(text):
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                     text, re.IGNORECASE)
    if not m:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def element_value(text, params):
    """Value of `4.2k`, `{4.2k*rfac}` or `{50p*cfac}` with the corner's factors."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    value = 1.0
    for factor in text[1:-1].split("*"):
        factor = factor.strip()
        if factor.lower() in params:
            value *= params[factor.lower()]
        else:
            value *= spice_number(factor)
    return value


def subckt_lines(netlist_text, name):
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line.split("$")[0])
    raise FitError(f"no complete .subckt {name} in the netlist")


def filter_values(netlist_text, rfac, cfac):
    params = {"rfac": rfac, "cfac": cfac}
    found = {}
    for line in subckt_lines(netlist_text, "lf"):
        words = line.split()
        if words[0].lower() in ("r1", "c1", "c2", "c3"):
            if len(words) < 4:
                raise FitError(f"lf: cannot read {line.strip()!r}")
            found[words[0].lower()] = element_value(words[3], params)
    missing = {"r1", "c1", "c2", "c3"} - set(found)
    if missing:
        raise FitError(f"lf: no {sorted(missing)}")
    return found


# DECISIONS, KICKS AND NOISE

def decision_threshold(offsets, early):
    """fb - ref at which the sampler flips from early (fb leads) to late: the midpoint of the
    last early and the first late offset. A record with no flip or with more than one raises."""
    offsets = np.asarray(offsets, float)
    early = np.asarray(early)
    if offsets.size < 2 or offsets.size != early.size or not np.all(np.isfinite(offsets)):
        raise FitError("sampler: offsets and decisions do not match")
    if not np.all(np.isin(early, (0, 1))):
        raise FitError("sampler: a decision is neither 0 nor 1")
    order = np.argsort(offsets)
    o, e = offsets[order], early[order]
    flips = np.nonzero(np.diff(e) != 0)[0]
    if len(flips) != 1 or e[0] != 1 or e[-1] != 0:
        raise FitError(f"sampler: decisions {e.tolist()} over {o.tolist()} do not flip once "
                       "from early to late")
    i = flips[0]
    return 0.5 * (o[i] + o[i + 1]), o[i + 1] - o[i]


def kick_response(edges, kick_times, settle=3, guard=0.0):
    """Phase of each kick within the period (0 at a rising edge) and the delay it left on the
    later edges (s, later = positive), from the rising edges of an otherwise clean ring.

    Around each kick up to three quiet edges before it (none closer than `settle` edges after
    the previous kick) and up to three after it (from `settle` edges after it, none past the next
    kick) are fitted by two lines of one slope, so a slow drift of the period does not read as
    a delay. An edge less than `guard` before a
    kick counts as after it. Returns phases, delays and the periods of the fits."""
    edges = np.asarray(edges, float)
    kicks = np.asarray(kick_times, float)
    if edges.size < 4 or not np.all(np.diff(edges) > 0):
        raise FitError("ISF: edges not rising in time")
    if kicks.size < 1 or not np.all(np.diff(kicks) > 0):
        raise FitError("ISF: kicks not in time order")
    last = np.searchsorted(edges, kicks - guard) - 1
    phases, delays, periods = [], [], []
    for j, i in enumerate(last):
        lo = last[j - 1] + settle if j else 0
        hi = last[j + 1] if j + 1 < len(last) else edges.size - 1
        pre = np.arange(max(lo, i - 2), i + 1)
        post = np.arange(i + settle, min(hi, i + settle + 2) + 1)
        if i < 0 or pre.size < 2 or post.size < 2:
            raise FitError(f"ISF: kick at {kicks[j]:.4g} s has too few quiet edges around it")
        k = np.concatenate([pre, post]).astype(float)
        a = np.column_stack([np.ones_like(k), k, np.r_[np.zeros(pre.size), np.ones(post.size)]])
        (_, period, delay), *_ = np.linalg.lstsq(a, edges[np.concatenate([pre, post])], rcond=None)
        phases.append(((kicks[j] - edges[i]) / period) % 1.0)
        delays.append(delay)
        periods.append(period)
    return np.array(phases), np.array(delays), np.array(periods)


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp, fp = np.asarray(xp, float)[order], np.asarray(fp, float)[order]
    return np.interp(np.mod(x, 1.0), np.concatenate([xp - 1, xp, xp + 1]),
                     np.concatenate([fp, fp, fp]))


def ring_phase_noise(f0, offsets, isf_phase, isf, bias_phase, in2, nodes=6):
    """Single-sideband phase noise L(f) (dBc/Hz) of a ring from the time ISF of one node
    (isf in s/C at isf_phase) and that node's short-circuit current noise at its bias points
    (in2[point][frequency] in A^2/Hz at bias_phase, one-sided, at `offsets`). The stages are
    taken as equal, so the ring's figure is `nodes` times the node's.

    The node's effective ISF is h(phase) * sqrt(in2(phase)): its mean carries the noise at the
    offset itself (flicker and white), its ripple the white noise folded from the harmonics,
    taken at the highest offset."""
    offsets = np.asarray(offsets, float)
    in2 = np.asarray(in2, float)
    bias_phase = np.asarray(bias_phase, float)
    if in2.shape != (bias_phase.size, offsets.size):
        raise FitError(f"ring noise: in2 of shape {in2.shape}, expected "
                       f"({bias_phase.size}, {offsets.size})")
    if not (np.all(np.isfinite(in2)) and np.all(in2 >= 0) and np.all(np.isfinite(isf))):
        raise FitError("ring noise: a NaN or negative spectrum")
    if not f0 > 0 or not np.all(offsets > 0):
        raise FitError("ring noise: carrier and offsets must be positive")
    h = periodic_interp(bias_phase, isf_phase, isf)
    g = h[:, None] * np.sqrt(in2)
    mean = g.mean(axis=0)
    white = g[:, -1]
    ripple = np.mean(white ** 2) - np.mean(white) ** 2
    s = nodes * f0 ** 2 / (2 * offsets ** 2) * (mean ** 2 + ripple)
    return 10 * np.log10(s)


# RUN FOLDERS AND DECKS

class Run:
    def __init__(self, corner, folder="fit", netlist=None):
        self.corner = corner
        self.vdd = corner.vdd
        self.dir = pathlib.Path(corner.dir) / folder
        self.dir.mkdir(parents=True, exist_ok=True)
        self.netlist = pathlib.Path(netlist or corner.netlist).resolve()
        bench.write_spiceinit(self.dir)
        # the block benches' own decks include header.sp and netlist.sp beside them
        (self.dir / "header.sp").write_text(f".include {corner.header.resolve()}\n")
        (self.dir / "netlist.sp").write_text(f".include {self.netlist}\n")
        self.netlist_text = self.netlist.read_text()

    def head(self, title):
        return [f"* {title}", f".include {self.corner.header.resolve()}",
                f".include {self.netlist}"]

    def spice(self, name, lines, outputs=()):
        (self.dir / f"{name}.sp").write_text("\n".join(lines) + "\n")
        for out in outputs:
            (self.dir / out).unlink(missing_ok=True)
        return bench.run_ngspice(self.dir, f"{name}.sp", outputs=outputs)

    def table(self, name):
        return measure.read_table(self.dir / name)


BIAS_LINES = [
    "Xbias vdd 0 iref_cp iref_dac vbn vmid_b vcm vdd 0 bias",
    "Cw_icp iref_cp 0 {10f*cfac*wl}", "Cw_idac iref_dac 0 {10f*cfac*wl}",
    "Cw_vbn vbn 0 {10f*cfac*wl}", "Cw_vmidb vmid_b 0 {10f*cfac*wl}",
    "Cw_vcm vcm 0 {10f*cfac*wl}",
    "Ntail vdd vbn 0 0 nmos_lvt nfin=88",
]
CONSUMER = {"iref_cp": "Nld_cp iref_cp iref_cp vdd vdd pmos_lvt nfin=2",
            "iref_dac": "Nld_dac iref_dac iref_dac vdd vdd pmos_lvt nfin=2"}


# BIAS

def bias_settle(run):
    deck = (BENCHES / "bias_start.sp").read_text()
    (run.dir / "bias_start.sp").write_text(deck)
    (run.dir / "bias_start.txt").unlink(missing_ok=True)
    bench.run_ngspice(run.dir, "bias_start.sp", outputs=("bias_start.txt",))
    t, (en, icp, idac, _vbn, _vmid, _vcm, _idd) = measure.read_wrdata(run.dir / "bias_start.txt", 7)
    if t[-1] < 399e-9:
        raise FitError("bias: run ended early")
    t_en = t[np.argmax(en > run.vdd / 2)]
    settle = 0.0
    for i in (icp, idac):
        final = i[(t > 290e-9) & (t < 309e-9)].mean()
        if not abs(final) > 1e-6:
            raise FitError(f"bias: output current {final:.3g} A, block did not start")
        reached = t[(t > t_en) & (np.abs(i) >= 0.9 * abs(final))]
        if reached.size == 0:
            raise FitError("bias: current never reached 90 %")
        settle = max(settle, reached[0] - t_en)
    return settle


def preset_levels(run):
    """Node A's DC level with preset asserted, at preset_sel 0 (vmid) and 1 (quarter point)."""
    levels = []
    for sel in (0, 1):
        name = f"preset_op_{sel}"
        lines = preset_level.circuit(run.vdd, sel, run.vdd)
        text = run.spice(name, run.head(name) + lines + [".control", "op", "print v(a)", ".endc",
                                                         ".end"])
        found = re.findall(r"^v\(a\)\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise FitError(f"{name}: no node A level in the log")
        level = float(found[0])
        if not 0 < level < run.vdd:
            raise FitError(f"{name}: node A at {level:.4g} V")
        levels.append(level)
    return levels


# PUMP

def pump_currents(run, vmid):
    deck = (BENCHES / "cp_match.sp").read_text()
    if "ib ibias 0 20u" not in deck:
        raise FitError("cp_match.sp: its ideal bias line is gone, cannot feed it from bias")
    v = f"{vmid:.4f}"
    deck = (deck.replace("ib ibias 0 20u", "\n".join(BIAS_LINES + [CONSUMER["iref_dac"]])
                         .replace("iref_cp", "ibias"))
            .replace("ELIST", v).replace("VLIST", v))
    (run.dir / "cp_fit.sp").write_text(deck)
    bench.run_ngspice(run.dir, "cp_fit.sp")
    path = run.dir / f"cpm_{v}_0.txt"
    t, (i, _va) = measure.read_wrdata(path, 2)
    if t[-1] < 4.99e-9 or not np.all(np.isfinite(i)):
        raise FitError(f"{path}: short or broken run")

    def avg(t0, t1):
        m = (t >= t0) & (t <= t1)
        return np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])

    base = avg(1.5e-9, 1.88e-9)
    icp_up = -(avg(2.3e-9, 2.6e-9) - base)
    icp_dn = avg(3.3e-9, 3.6e-9) - base
    if not (icp_up > 1e-6 and icp_dn > 1e-6):
        raise FitError(f"pump: up {icp_up:.3g} A, dn {icp_dn:.3g} A")
    return icp_up, icp_dn


PULSE_OFFSETS = (0, 3, -3, 6, -6, 12, -12, 24, -24, 40, -40)   # fb - ref, ps
PULSE_WARMUP = 3                 # comparisons at zero offset first: the PFD can start with up set
PULSE_PERIOD = 8e-9              # the reference period, so the pump recovers as in the loop
PULSE_T0 = 2e-9


def charge_gain(offsets, charges):
    """Charge gain of the PFD and pump from the net charge into node A of single comparisons.

    One line for each sign of fb - ref through a shared charge at zero offset,
    q = q0 - gain_up max(e, 0) - gain_dn min(e, 0), fitted by least squares. Returns gain_up,
    gain_dn (C/s, each positive: a late fb sinks charge, an early one sources it), q0 and the
    rms residual (C). A record needs two offsets of each sign, finite values, charges that fall
    as fb - ref rises, and a residual within a tenth of the charge span."""
    e = np.asarray(offsets, float)
    q = np.asarray(charges, float)
    if e.ndim != 1 or e.size != q.size or not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise FitError("pump gain: offsets and charges do not match or are not finite")
    if np.sum(e > 0) < 2 or np.sum(e < 0) < 2:
        raise FitError("pump gain: fewer than two offsets of each sign")
    order = np.argsort(e)
    if np.any(np.diff(e[order]) <= 0):
        raise FitError("pump gain: an offset appears twice")
    if np.any(np.diff(q[order]) >= 0):
        raise FitError("pump gain: the charge does not fall as fb - ref rises")
    a = np.column_stack([np.ones_like(e), -np.maximum(e, 0.0), -np.minimum(e, 0.0)])
    (q0, gain_up, gain_dn), *_ = np.linalg.lstsq(a, q, rcond=None)
    residual = float(np.sqrt(np.mean((a @ np.array([q0, gain_up, gain_dn]) - q) ** 2)))
    if not (gain_up > 0 and gain_dn > 0):
        raise FitError(f"pump gain: up {gain_up:.3g} A, dn {gain_dn:.3g} A")
    if residual > 0.1 * np.ptp(q):
        raise FitError(f"pump gain: residual {residual:.3g} C, not a line on each side")
    return float(gain_up), float(gain_dn), float(q0), residual


def cycle_charges(t, current, edges, before=1e-9, after=4e-9, quiet=1e-9):
    """Net charge of each comparison: the current integrated from `before` ahead of its edge
    to `after` behind it, less the quiet current of the `quiet` span ahead of that window."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    if t.size != current.size or t.size < 2 or not np.all(np.diff(t) > 0):
        raise FitError("pump charge: time not rising or arrays of unequal length")
    if not np.all(np.isfinite(current)):
        raise FitError("pump charge: a NaN in the current")
    out = []
    for edge in edges:
        t0, t1 = edge - before, edge + after
        if t0 - quiet < t[0] or t1 > t[-1]:
            raise FitError(f"pump charge: the record does not cover the edge at {edge:.4g} s")
        base = span_integral(t, current, t0 - quiet, t0) / quiet
        out.append(span_integral(t, current, t0, t1) - base * (t1 - t0))
    return np.array(out)


def span_integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt))


def offset_trains(vdd, t0, period, offsets, tr=20e-12):
    """PWL points of the reference and of fb's inverter input, one comparison a period, fb's
    rising edge `offset` after the reference's; and the end of the last period."""
    ref, fbi = [(0.0, 0.0)], [(0.0, vdd)]
    for k, o in enumerate(offsets):
        t = t0 + k * period
        ref += [(t, 0.0), (t + tr, vdd), (t + period / 2, vdd), (t + period / 2 + tr, 0.0)]
        tf = t + o - 15.7e-12          # fb inverter delay, as in pfd_deadzone
        fbi += [(tf, vdd), (tf + tr, 0.0), (tf + period / 2, 0.0), (tf + period / 2 + tr, vdd)]
    return ref, fbi, t0 + len(offsets) * period


def pump_gain(run, level):
    """The PFD driving the pump with short comparisons of either sign, node A held at `level`.
    Returns the charge gains (cp_gain_up, cp_gain_dn), the offset either side up to which
    they were measured (cp_gain_span), the fitted charge at zero offset (cp_q0) and the record:
    offsets, charges and the rms residual."""
    # The fb driver lags the reference source, more with doubled wires at the slow corners
    # (at ss_hot every comparison but one read fb late). A record without two offsets of each
    # sign is run again once with the requested offsets moved back by the lag it measured at
    # zero.
    lag = 0.0
    for attempt in range(2):
        measured, charges = _pump_pulses(run, level, lag)
        if sum(m > 0 for m in measured) >= 2 and sum(m < 0 for m in measured) >= 2:
            break
        lag += measured[0]
    gain_up, gain_dn, q0, residual = charge_gain(measured, charges)
    # the gains hold over the offsets measured on both sides
    span = min(max(measured), -min(measured))
    return ({"cp_gain_up": gain_up, "cp_gain_dn": gain_dn, "cp_gain_span": span, "cp_q0": q0},
            (measured, charges, residual))


def _pump_pulses(run, level, lag):
    """fb - ref at the PFD inputs and the net charge into node A of each comparison, the
    requested offsets taken `lag` earlier."""
    vdd, period = run.vdd, PULSE_PERIOD
    offsets = [0.0] * PULSE_WARMUP + [o * 1e-12 - lag for o in PULSE_OFFSETS]
    ref, fbi, tstop = offset_trains(vdd, PULSE_T0, period, offsets)
    lines = run.head("pump charge against short fb - ref, node A held") + [
        "Vdd vdd 0 {vdd}", f"Va a 0 {level:.6f}", "Vpre preset 0 0",
        f"Vref ref 0 {pwl(ref)}", f"Vfbi fbi 0 {pwl(fbi)}",
        "Nfb1 fb fbi vdd vdd pmos_lvt nfin=4", "Nfb2 fb fbi 0 0 nmos_lvt nfin=3",
        "Cref ref 0 {10f*cfac*wl}", "Cfb fb 0 {4f*cfac*wl}",
        "Vpen pump_en 0 {vdd}", "Xpfd ref fb pump_en up upb dn dnb win vdd 0 pfd",
        "Cl1 up 0 {1f*cfac*wl}", "Cl2 upb 0 {1f*cfac*wl}", "Cl3 dn 0 {1f*cfac*wl}",
        "Cl4 dnb 0 {1f*cfac*wl}", "Cl5 win 0 {1f*cfac*wl}",
        "Xcp up upb dn dnb a vmid_b preset iref_cp vdd 0 cp",
        CONSUMER["iref_dac"]] + BIAS_LINES
    # rshunt: at ff_cold the operating point with both PFD inputs low fails at fb without it.
    # The edges are the PWL sources' (bench.PWL_OPTIONS); a stop reruns at the former 1 ps.
    for options, maxstep in ((bench.PWL_OPTIONS, bench.PWL_MAXSTEP), ("", "1p")):
        deck = lines + [
            f".options method=trap reltol=1e-4 rshunt=1e10 {options}".rstrip(),
            f".tran 1p {tstop:.4e} 0 {maxstep}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "wrdata pump_gain.txt v(ref) v(fb) i(Va)", ".endc", ".end"]
        try:
            run.spice("pump_gain", deck, outputs=("pump_gain.txt",))
            break
        except bench.BenchError as exc:
            if not bench.stopped_on_step(exc) or not options:
                raise
    table = run.table("pump_gain.txt")
    names = [k for k in table if k != "time"]
    if len(names) != 3:
        raise FitError(f"pump gain: {len(names)} waveforms, expected 3")
    t, (vref, vfb, ia) = table["time"], (table[k] for k in names)
    if t[-1] < 0.999 * tstop:
        raise FitError("pump gain: run ended early")
    measured, edges = [], []
    for k in range(PULSE_WARMUP, len(offsets)):
        t1 = PULSE_T0 + k * period
        a = cross(t, vref, vdd / 2, t1 - 0.2e-9, t1 + 0.3e-9, True)
        b = cross(t, vfb, vdd / 2, t1 - 0.2e-9, t1 + 0.3e-9, True)
        if a is None or b is None:
            raise FitError(f"pump gain: no ref or fb edge in comparison {k}")
        measured.append(b - a)
        edges.append(a)
    return measured, cycle_charges(t, ia, edges)


def current_noise(run, name, lines, source, noise_f):
    """One-sided noise current (A^2/Hz) through voltage source `source`, from .noise."""
    out = f"{name}.txt"
    deck = run.head(name) + lines + [
        f"Hsense nsense 0 {source} 1",
        ".control",
        f"noise v(nsense) Vnin dec {NOISE_DEC} {noise_f[0]:.4g} {noise_f[-1]:.4g}",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {out} onoise_spectrum",
        ".endc", ".end"]
    run.spice(name, deck, outputs=(out,))
    table = run.table(out)
    names = [k for k in table if k != "time"]
    if len(names) != 1:
        raise FitError(f"{name}: {len(names)} noise columns, expected 1")
    f, v = table["time"], table[names[0]]
    if f.size != len(noise_f) or not np.allclose(f, noise_f, rtol=1e-6):
        raise FitError(f"{name}: noise frequencies differ from noise_f")
    if not np.all(np.isfinite(v)) or np.any(v < 0):
        raise FitError(f"{name}: NaN or negative noise")
    return v ** 2


def pump_noise(run, vmid, noise_f):
    lines = ["Vdd vdd 0 {vdd}", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
             f"Va a 0 {vmid:.6f}", f"Vm vmid 0 {vmid:.6f}", "Vpre preset 0 0",
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
             "Xcp up upb dn dnb a vmid preset iref_cp vdd 0 cp",
             CONSUMER["iref_dac"], ".options rshunt=1e9"] + BIAS_LINES
    return current_noise(run, "cp_noise", lines, "Va", noise_f)


def cdac_noise(run, level, word, noise_f):
    """One-sided noise current (A^2/Hz) of the CDAC into node A while its pulse is on: .noise
    at the on-state's operating point, code 32 and gain word `word`, node A held at `level`,
    with the DAC's pulse latch held in its pulse state (l high: the code branches on node A
    and vbd's pull-up off; lb low: the dump path off) by sources on those two nodes. The
    model weights it by the pulse's duty, as it weights the pump's by the pump's."""
    lines = ["Vdd vdd 0 {vdd}", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
             f"Va a 0 {level:.6f}", "Vpre preset 0 0", "Vwin win 0 0"]
    for field, code in (("d", 32), ("g", word)):
        lines += [f"V{field}{b} {field}{b} 0 " + ("{vdd}" if (code >> b) & 1 else "0")
                  for b in range(6)]
    lines += ["Xdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset iref_dac vdd 0 cdac",
              "Cw_samp samp 0 {1f*cfac*wl}", "Vl xdac.l 0 {vdd}", "Vlb xdac.lb 0 0",
              CONSUMER["iref_cp"], ".options rshunt=1e9"] + BIAS_LINES
    # the source must be on at that operating point: its gate vbd well below vdd
    text = run.spice("cdac_on_op", run.head("cdac on-state operating point") + lines + [
        ".control", "op", "print v(xdac.vbd) v(xdac.nref)", ".endc", ".end"])
    found = {k: float(v) for k, v in
             re.findall(r"^v\(xdac\.(vbd|nref)\)\s*=\s*(\S+)", text, re.MULTILINE)}
    if set(found) != {"vbd", "nref"}:
        raise FitError("cdac_on_op: vbd and nref not in the log")
    if not (found["vbd"] < run.vdd - 0.15 and found["nref"] > 0.15):
        raise FitError(f"cdac_on_op: the DAC is not on (vbd {found['vbd']:.3f} V, nref "
                       f"{found['nref']:.3f} V)")
    return current_noise(run, "cdac_noise", lines, "Va", noise_f), found


# PFD

def pfd_reset(run):
    offsets = (-5, 0, 5)
    deck = (BENCHES / "pfd_deadzone.sp").read_text().replace("OLIST", " ".join(map(str, offsets)))
    (run.dir / "pfd_fit.sp").write_text(deck)
    bench.run_ngspice(run.dir, "pfd_fit.sp", outputs=tuple(f"dz_{o}.txt" for o in offsets))
    h = run.vdd / 2
    dt, widths = [], {"up": [], "dn": []}
    for o in offsets:
        t, v = measure.read_wrdata(run.dir / f"dz_{o}.txt", 8)
        ref, fb, up, _upb, dn, _dnb, _win, _ia = v
        tr, tf = cross(t, ref, h, 1.5e-9, 2.5e-9, True), cross(t, fb, h, 1.5e-9, 2.5e-9, True)
        if tr is None or tf is None:
            raise FitError(f"pfd: no ref or fb edge at offset {o} ps")
        dt.append(tf - tr)
        # The PFD can power up with dn set (ff_hot), so an output already high before the
        # edges gives no width here; the other output's pulse is the reset pulse.
        for name, x in (("up", up), ("dn", dn)):
            r = cross(t, x, h, 1.8e-9, 3.0e-9, True)
            f = cross(t, x, h, r, 3.4e-9, False) if r is not None else None
            low_before = np.interp(1.8e-9, t, x) < h
            widths[name].append(f - r if (low_before and r is not None and f is not None) else None)
    series = [w for w in widths.values() if None not in w]
    if not series:
        raise FitError(f"pfd: no complete up or dn pulse over the offsets ({widths})")
    return float(np.mean([np.interp(0.0, dt, w) for w in series]))


# CDAC

CDAC_TREF = 8e-9
CDAC_T0 = 2e-9
CDAC_WIN = 0.30e-9
CDAC_PLAN = [(32, 16), (32, 16), (0, 16), (63, 16), (0, 0), (63, 0), (0, 63), (63, 63)]
CDAC_CODES = (0, 1, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)   # 1: the first unit also pays vbd's gate charge
CDAC_TABLE_RATIO = 24.1          # the model's jitter run; the table is taken at its lock point
CDAC_LSB_PERIODS = 5 / 64        # ring periods of pump charge that one DAC code cancels


def cdac_cycles(run, name, level, plan):
    """Charge into node A (held at `level`) in each reference cycle of `plan`, a list of
    (d, g) codes; returns the charges and the waveform."""
    vdd, tr = run.vdd, 20e-12
    win = [(0.0, 0.0)]
    for k in range(len(plan)):
        t = CDAC_T0 + k * CDAC_TREF
        win += [(t, 0.0), (t + tr, vdd), (t + tr + CDAC_WIN, vdd), (t + 2 * tr + CDAC_WIN, 0.0)]
    lines = ["Vdd vdd 0 {vdd}", f"Va a 0 {level:.6f}", "Vpre preset 0 0", f"Vwin win 0 {pwl(win)}"]
    for field, key in (("d", 0), ("g", 1)):
        for b in range(6):
            level_bit = [vdd * ((step[key] >> b) & 1) for step in plan]
            pts = [(0.0, level_bit[0])]
            for k in range(1, len(plan)):
                tc = CDAC_T0 + (k - 1) * CDAC_TREF + 4e-9
                pts += [(tc, level_bit[k - 1]), (tc + tr, level_bit[k])]
            lines.append(f"V{field}{b} {field}{b} 0 {pwl(pts)}")
            lines.append(f"Cw_{field}{b} {field}{b} 0 {{20f*cfac*wl}}")
    lines += ["Xdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset iref_dac vdd 0 cdac",
              "Cw_samp samp 0 {1f*cfac*wl}",
              CONSUMER["iref_cp"]] + BIAS_LINES
    tstop = CDAC_T0 + len(plan) * CDAC_TREF
    # rshunt as in cdac_charge: the operating point fails at ss_cold without it. The edges are
    # the PWL sources' (bench.PWL_OPTIONS). A run that stops on a time step is run again at
    # 4 ps and then 2 ps with ngspice's default tolerance (mismatch seed 2 at ff_cold stopped at
    # the first pulse, on iref_dac, at 4 ps). Where the operating point itself fails (ngspice's
    # "initial timepoint": at ss_cold with wire loads x2, node A at 0.2211 V, the bias block's
    # source stepping gave NaN at every step), the runs take rshunt = 1e9 Ohm, as the fit's
    # other bias decks do: 0.2 nA at node A, 2e-18 C a cycle against the DAC's femtocoulombs.
    ladder = [(bench.PWL_OPTIONS, bench.PWL_MAXSTEP), ("", "4p"), ("", "2p")]
    shunt = "1e10"
    k = 0
    while True:
        options, maxstep = ladder[k]
        deck = lines + [f".options method=trap reltol=5e-4 rshunt={shunt} {options}".rstrip(),
                        f".tran 1p {tstop:.4e} 0 {maxstep}", ".control", "set wr_singlescale",
                        "set wr_vecnames", "run", f"wrdata {name}.txt i(Va)", ".endc", ".end"]
        try:
            run.spice(name, run.head(f"cdac charge per cycle, node A at {level:.4f} V") + deck,
                      outputs=(f"{name}.txt",))
            break
        except bench.BenchError as exc:
            if bench.failed_operating_point(exc) and shunt == "1e10":
                shunt = "1e9"
                continue
            if not bench.stopped_on_step(exc) or k + 1 == len(ladder):
                raise
            k += 1
    table = run.table(f"{name}.txt")
    t, ia = table["time"], table[[k for k in table if k != "time"][0]]
    if t[-1] < 0.999 * tstop or not np.all(np.isfinite(ia)):
        raise FitError(f"{name}: short or broken run")
    q = [integrate(t, ia, CDAC_T0 + k * CDAC_TREF - 1e-9, CDAC_T0 + (k + 1) * CDAC_TREF - 1e-9)
         for k in range(len(plan))]
    if not np.all(np.isfinite(q)):
        raise FitError(f"{name}: a cycle's charge is not finite")
    return q, t, ia


def cdac_charges(run, vmid):
    q, t, ia = cdac_cycles(run, "cdac_fit", vmid, CDAC_PLAN)
    lsb = (q[3] - q[2]) / 63
    if not lsb > 0:
        raise FitError(f"cdac: charge per LSB {lsb:.3g} C, not positive")

    # pulse: current at d = 63 above half its plateau
    tk = CDAC_T0 + 3 * CDAC_TREF
    m = (t >= tk) & (t < tk + 4e-9)
    ts, seg = t[m], ia[m]
    plateau = float(np.median(seg[(ts >= tk + 0.4e-9) & (ts <= tk + 0.9e-9)]))
    if not plateau > 0:
        raise FitError("cdac: no current pulse at d = 63")
    above = seg > plateau / 2
    rises = measure.crossings(ts, seg, plateau / 2, rising=True)
    falls = measure.crossings(ts, seg, plateau / 2, rising=False)
    if rises.size == 0 or falls.size == 0 or not above.any():
        raise FitError("cdac: pulse edges not found")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FitError("cdac: pulse does not end")
    pulse = falls[0] - rises[0]
    # at d = 63 the fixed 31.5-unit source runs alone (the plateau); at code 32 it runs with
    # 31 sinking units
    on_current = plateau * (31.5 + 31) / 31.5
    return {"cdac_lsb": lsb, "cdac_zero": q[1],
            "cdac_gain_lo": (q[5] - q[4]) / 63 / lsb, "cdac_gain_hi": (q[7] - q[6]) / 63 / lsb,
            "cdac_pulse": pulse}, on_current


def cdac_word(cdac, icp, f_ring):
    """Gain word whose LSB carries CDAC_LSB_PERIODS of a ring period of pump charge, the word
    the LMS settles to; `cdac` holds the charges at vmid from cdac_charges."""
    factor = icp * CDAC_LSB_PERIODS / f_ring / cdac["cdac_lsb"]
    lo, hi = cdac["cdac_gain_lo"], cdac["cdac_gain_hi"]
    if not (0 < lo < 1 < hi) or not factor > 0:
        raise FitError(f"cdac: gain ends x{lo:.3g}, x{hi:.3g} or factor {factor:.3g} unusable")
    if factor <= 1.0:
        word = 16 * (factor - lo) / (1.0 - lo)
    else:
        word = 16 + 47 * (factor - 1.0) / (hi - 1.0)
    return int(np.clip(round(word), 0, 63))


def cdac_table(run, level, word, codes=CDAC_CODES):
    """Charge at each of `codes` with gain word `word`, node A held at `level`. A first cycle
    at code 32 settles the bias block and is not kept."""
    codes = [int(c) for c in codes]
    if len(codes) < 9 or codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
        raise FitError(f"cdac table: codes {codes} must rise from 0 to 63, nine at least")
    q, _, _ = cdac_cycles(run, "cdac_table", level, [(32, word)] + [(c, word) for c in codes])
    q = q[1:]
    if not q[-1] > q[0]:
        raise FitError(f"cdac table: charge at 63 ({q[-1]:.3g} C) not above that at 0")
    return {"cdac_codes": codes, "cdac_table": q, "cdac_table_word": word,
            "cdac_table_level": level}


# SAMPLER

def sampler_pass(run, name, offsets):
    # fb stopped with timestep too small at ff_cold with 5 ps steps
    for step in (5e-12, 2e-12, 1e-12):
        try:
            return sampler_run(run, name, offsets, step)
        except bench.BenchError:
            log = (run.dir / f"{name}.log").read_text(errors="replace").lower()
            if "timestep too small" not in log or step == 1e-12:
                raise


def sampler_run(run, name, offsets, step):
    vdd, period, t0 = run.vdd, 2e-9, 1e-9
    ref, fbi, tstop = offset_trains(vdd, t0, period, offsets)
    lines = run.head("sampler decision against fb - ref") + [
        "Vdd vdd 0 {vdd}",
        f"Vref ref 0 {pwl(ref)}", f"Vfbi fbi 0 {pwl(fbi)}",
        "Nfb1 fb fbi vdd vdd pmos_lvt nfin=4", "Nfb2 fb fbi 0 0 nmos_lvt nfin=3",
        "Cref ref 0 {10f*cfac*wl}", "Cfb fb 0 {4f*cfac*wl}",
        "Xbb ref fb early vdd 0 bbpd", "Cw_early early 0 {20f*cfac*wl}",
        "Vpen pump_en 0 {vdd}", "Xpfd ref fb pump_en up upb dn dnb win vdd 0 pfd",
        "Cl1 up 0 {1f*cfac*wl}", "Cl2 upb 0 {1f*cfac*wl}", "Cl3 dn 0 {1f*cfac*wl}",
        "Cl4 dnb 0 {1f*cfac*wl}", "Cl5 win 0 {1f*cfac*wl}",
        ".options method=trap", f".tran 1p {tstop:.4e} 0 {step:.3g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(ref) v(fb) v(early)", ".endc", ".end"]
    run.spice(name, lines, outputs=(f"{name}.txt",))
    table = run.table(f"{name}.txt")
    t = table["time"]
    vref, vfb, vearly = (table[k] for k in ("v(ref)", "v(fb)", "v(early)"))
    if t[-1] < 0.999 * tstop:
        raise FitError(f"{name}: run ended early")
    measured, early = [], []
    for k in range(len(offsets)):
        t1 = t0 + k * period
        a = cross(t, vref, vdd / 2, t1 - 0.2e-9, t1 + 0.3e-9, True)
        b = cross(t, vfb, vdd / 2, t1 - 0.2e-9, t1 + 0.3e-9, True)
        if a is None or b is None:
            raise FitError(f"{name}: no ref or fb edge in cycle {k}")
        # read just before ref falls: an offset at the threshold takes long to resolve
        level = np.interp(t1 + 0.95e-9, t, vearly)
        measured.append(b - a)
        early.append(1 if level > vdd / 2 else 0)
    return measured, early


def sampler_search(run, coarse, fine):
    """fb - ref at the sampler's flip: a coarse pass, then a fine one around its flip."""
    o, e = sampler_pass(run, "bbpd_coarse", coarse)
    mid, _ = decision_threshold(o, e)
    # the fb driver's delay moves with the corner and the wire load: aim the fine pass at the
    # measured offsets, not the requested ones
    lag = float(np.mean(np.array(o) - np.array(coarse)))
    run.sampler_lag = lag
    o2, e2 = sampler_pass(run, "bbpd_fine", [mid - lag + x for x in fine])
    return decision_threshold(o2, e2)[0]


def sampler_offset(run):
    return sampler_search(run, [x * 1e-12 for x in range(-30, 31, 3)],
                          [x * 0.25e-12 for x in range(-12, 13)])


# MISMATCH

MISMATCH_CELLS = ("cp", "cdac", "bbpd", "bias")
MISMATCH_SEEDS = (1, 2, 3)
SIGMA_1FIN = 0.035                # threshold sigma of a one-fin device (V), over sqrt(fins)
# The seeds' decks are the fit's own, shortened to keep the three seeds within 2 minutes of
# one core at every corner: the CDAC's first four cycles of CDAC_PLAN (code 32 twice, then 0
# and 63 at gain 16), and one sampler pass in 1 ps steps around the nominal flip,
# with the fit's whole search only where the flip lies outside it. The three seeds took 0.86 min
# of one core in the model bench at tt.
MISMATCH_CDAC_PLAN = CDAC_PLAN[:4]
MISMATCH_SPAN = [x * 1e-12 for x in range(-6, 7)]


def bias_currents(run):
    """iref_cp and iref_dac into their consumer diodes at the operating point."""
    lines = run.head("bias output currents") + ["Vdd vdd 0 {vdd}"] + BIAS_LINES + [
        CONSUMER["iref_cp"].replace("iref_cp iref_cp", "cp_m cp_m"), "Vm_cp cp_m iref_cp 0",
        CONSUMER["iref_dac"].replace("iref_dac iref_dac", "dac_m dac_m"),
        "Vm_dac dac_m iref_dac 0",
        ".control", "op", "print i(vm_cp) i(vm_dac)", ".endc", ".end"]
    text = run.spice("bias_op", lines)
    found = dict(re.findall(r"^i\((vm_cp|vm_dac)\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE))
    if set(found) != {"vm_cp", "vm_dac"}:
        raise FitError("bias_op: no output currents in the log")
    currents = float(found["vm_cp"]), float(found["vm_dac"])
    if not all(math.isfinite(i) and i > 0 for i in currents):
        raise FitError(f"bias_op: output currents {currents}")
    return currents


def device_fins(line):
    """Total fins of one transistor line: nfin times m."""
    fins = re.search(r"\bnfin\s*=\s*(\S+)", line, re.I)
    mult = re.search(r"\bm\s*=\s*(\S+)", line, re.I)
    try:
        total = int(fins.group(1)) * (int(mult.group(1)) if mult else 1)
    except (AttributeError, ValueError):
        raise FitError(f"mismatch: no integer fin count in {line.strip()!r}") from None
    if total < 1:
        raise FitError(f"mismatch: {total} fins in {line.strip()!r}")
    return total


def mismatched_cells(text, seed, cells=MISMATCH_CELLS):
    """The netlist with a threshold offset (delvtrand) drawn for every transistor of `cells`.

    Each cell draws from its own stream of the seed in the order of its lines, so a seed gives
    the same draws at every corner and wherever the cell sits in the netlist. Returns the text
    and the draws, {cell: [(device, fins, offset)]}."""
    draws = {}
    out = []
    cell = rng = None
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if cell is not None:
                raise FitError(f"mismatch: .subckt inside {cell}")
            name = words[1].lower() if len(words) > 1 else ""
            if name in cells:
                if name in draws:
                    raise FitError(f"mismatch: cell {name} defined twice")
                cell, rng = name, np.random.default_rng([seed, cells.index(name)])
                draws[cell] = []
        elif key == ".ends":
            cell = None
        elif cell is not None and key[:1] == "+":
            raise FitError(f"mismatch: continuation line in {cell}: {line.strip()!r}")
        elif cell is not None and key[:1] == "n":
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise FitError(f"mismatch: {words[0]} in {cell} already has a delvtrand")
            fins = device_fins(line.partition("$")[0])
            dv = float(rng.normal(0.0, SIGMA_1FIN / math.sqrt(fins)))
            head, sep, tail = line.partition("$")
            line = f"{head.rstrip()} delvtrand={dv:.6f} {sep}{tail}".rstrip()
            draws[cell].append((words[0], fins, dv))
        out.append(line)
    if cell is not None:
        raise FitError(f"mismatch: cell {cell} has no .ends")
    empty = [c for c in cells if not draws.get(c)]
    if empty:
        raise FitError("mismatch: no transistor found in " + ", ".join(empty))
    return "\n".join(out) + "\n", draws


def seed_params(p, measured):
    """The fit's parameters with one seed's pump, CDAC and sampler in place of the nominal ones.

    The pump's pulsed gains move with its DC currents, and the CDAC's table moves by the change
    of its code-32 charge and of its slope at gain 16, scaled to the table's gain word as the
    model scales the whole table."""
    out = dict(p)
    out["icp_up"], out["icp_dn"] = measured["icp_up"], measured["icp_dn"]
    out["cp_gain_up"] = p["cp_gain_up"] * measured["icp_up"] / p["icp_up"]
    out["cp_gain_dn"] = p["cp_gain_dn"] * measured["icp_dn"] / p["icp_dn"]
    d_zero = measured["cdac_zero"] - p["cdac_zero"]
    d_lsb = measured["cdac_lsb"] - p["cdac_lsb"]
    word = p["cdac_table_word"]
    lo, hi = p["cdac_gain_lo"], p["cdac_gain_hi"]
    scale = lo + (1.0 - lo) * word / 16.0 if word <= 16 else 1.0 + (hi - 1.0) * (word - 16) / 47.0
    out["cdac_table"] = [q + scale * (d_zero + (c - 32) * d_lsb)
                         for c, q in zip(p["cdac_codes"], p["cdac_table"])]
    out["cdac_zero"], out["cdac_lsb"] = measured["cdac_zero"], measured["cdac_lsb"]
    out["sampler_offset"] = measured["sampler_offset"]
    bad = [k for k in ("icp_up", "icp_dn", "cdac_zero", "cdac_lsb", "sampler_offset")
           if not math.isfinite(measured[k])]
    if bad or not (measured["icp_up"] > 0 and measured["icp_dn"] > 0 and measured["cdac_lsb"] > 0):
        raise FitError(f"mismatch: unusable measurement {measured}")
    return out


def mismatch_seed(corner, p, seed):
    """One seed's bias output currents, pump currents, CDAC zero-code charge and LSB, and
    sampler offset. The pump and CDAC decks take their reference current from the seed's own
    bias block, so its offsets reach the pump and DAC figures as measured."""
    text, draws = mismatched_cells(pathlib.Path(corner.netlist).read_text(), seed)
    folder = pathlib.Path(corner.dir) / "mismatch" / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text(text)
    run = Run(corner, folder=folder, netlist=folder / "cells.sp")
    m = {"seed": seed, "devices": sum(len(d) for d in draws.values())}
    m["iref_cp"], m["iref_dac"] = bias_currents(run)
    m["icp_up"], m["icp_dn"] = pump_currents(run, p["vmid"])
    q, _, _ = cdac_cycles(run, "cdac_offset", p["vmid"], MISMATCH_CDAC_PLAN)
    m["cdac_zero"], m["cdac_lsb"] = q[1], (q[3] - q[2]) / 63
    try:
        o, e = sampler_pass(run, "bbpd_span", [p["sampler_offset"] - p["sampler_lag"] + x
                                               for x in MISMATCH_SPAN])
        m["sampler_offset"] = decision_threshold(o, e)[0]
    except FitError as exc:
        print(f"fit: mismatch seed {seed}: {exc}; the whole search follows", file=sys.stderr,
              flush=True)
        m["sampler_offset"] = sampler_offset(run)
    return m


# DIVIDER AND RETIMER

def divider_timing(run, ratio=24):
    vdd = run.vdd
    period = 1 / F_RING
    bits = [(ratio - 16) >> k & 1 for k in range(4)]
    t_rst = 0.5e-9
    tstop = t_rst + (16 + 2 * ratio + 2) * period
    lines = run.head("divider chain and retimer: first division and delay") + [
        "Vdd vdd 0 {vdd}",
        f"Vclk tap 0 PULSE(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.5g} {period:.5g})",
        f"Vrst rst 0 PWL(0 {{vdd}} {t_rst:.4g} {{vdd}} {t_rst + 20e-12:.4g} 0)",
        "Vsel sel 0 {vdd}"]
    lines += [f"Vp{k} p{k} 0 {vdd * bits[k]:.4f}" for k in range(4)]
    lines += [
        "xd1 tap mo2 p0 rst mo1 o1 vdd 0 div23_tspc",
        "xd2 o1 mo3 p1 rst mo2 o2 vdd 0 div23",
        "xd3 o2 mo4 p2 rst mo3 o3 vdd 0 div23",
        "xd4 o3 vdd p3 rst mo4 o4 vdd 0 div23",
        "xrt mo1 tap sel fb cap vdd 0 retime",
        "Ctap tap 0 {2f*cfac*wl}", "Cfbw fb 0 {4f*cfac*wl}", "Cfbg fb 0 {3f*cfac}"]
    lines += [f"C{n} {n} 0 {{1f*cfac*wl}}" for n in ("o1", "o2", "o3", "mo1", "mo2", "mo3", "mo4")]
    lines += [f"Cp{k} p{k} 0 {{20f*cfac*wl}}" for k in range(4)]
    lines += [".options method=trap", f".tran 1p {tstop:.4e} 0 2p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata divider_fit.txt v(tap) v(fb) v(rst)", ".endc", ".end"]
    run.spice("divider_fit", lines, outputs=("divider_fit.txt",))
    table = run.table("divider_fit.txt")
    t, tap, fb = table["time"], table["v(tap)"], table["v(fb)"]
    if t[-1] < 0.999 * tstop:
        raise FitError("divider: run ended early")
    taps = measure.crossings(t, tap, vdd / 2, rising=True)
    fbs = measure.crossings(t, fb, vdd / 2, rising=True)
    taps, fbs = taps[taps > t_rst], fbs[fbs > t_rst]
    if fbs.size < 3:
        raise FitError(f"divider: {fbs.size} fb edges after release")
    counts = [int(np.searchsorted(taps, x)) for x in fbs]
    steps = np.diff(counts)
    if not np.all(steps == ratio):
        raise FitError(f"divider: divisions {steps.tolist()}, expected {ratio}")
    delay = fbs[0] - taps[counts[0] - 1]
    return counts[0], delay


def fb_pulse_width(run):
    """Median high time of the retimed fb in the divider run's record (divider_fit.txt)."""
    table = run.table("divider_fit.txt")
    t, fb, rst = table["time"], table["v(fb)"], table["v(rst)"]
    half = run.vdd / 2
    released = t[np.argmax(rst < half)] if np.any(rst < half) else None
    if released is None:
        raise FitError("fb width: the divider was never released")
    rises = measure.crossings(t, fb, half, rising=True)
    falls = measure.crossings(t, fb, half, rising=False)
    rises = rises[rises > released]
    widths = []
    for r in rises:
        later = falls[falls > r]
        if later.size:
            widths.append(later[0] - r)
    if len(widths) < 2:
        raise FitError(f"fb width: {len(widths)} whole fb pulses after release")
    widths = np.array(widths)
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise FitError("fb width: a pulse with no width")
    return float(np.median(widths))


# RING: CURVES, ISF AND NOISE

def ring_curves(run, vtunes, bands=tuple(range(NBANDS))):
    """Every (band, vtune) point, split over RING_RUNS ngspice processes side by side (every
    RING_RUNS-th point to each, so fast and slow bands are shared out): the whole set is the
    model bench's longest part (its ringfit logs' times)."""
    points = [(b, v) for b in bands for v in vtunes]
    runs = RING_RUNS if len(points) >= 2 * RING_RUNS else 1

    def measure_share(k):
        return ringcurve.measure_points(str(run.corner.header), str(run.corner.netlist),
                                        str(run.dir), points[k::runs], load="loop", vdd=run.vdd,
                                        name="ringfit" if k == 0 else f"ringfit{k}",
                                        retry_points=True, **ringcurve.SURVEY)

    with concurrent.futures.ThreadPoolExecutor(max_workers=runs) as pool:
        shares = list(pool.map(measure_share, range(runs)))
    f = np.empty(len(points))
    for k, share in enumerate(shares):
        f[k::runs] = share
    f = f.reshape(len(bands), len(vtunes))
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise FitError("ring: a NaN or missing frequency")
    if np.any(np.diff(f, axis=1) >= 0):
        raise FitError("ring: a band does not slow down as vtune rises")
    return f


def ring_deck(run, band, vtune):
    lines = run.head("ring with the loop's loads") + [
        "Vdd vdd 0 {vdd}", "Vvco vddvco 0 {vdd}", f"Vtune vtune 0 dc {vtune:.6f} ac 1"]
    lines += [f"Vb{k} b{k} 0 {run.vdd * (band >> k & 1):.4f}" for k in range(5)]
    lines += ["Xvco vtune b0 b1 b2 b3 b4 ringp ringn tap vddvco 0 vco",
              "Cw_vtune vtune 0 {6f*cfac*wl}"]
    lines += [f"Cw_b{k} b{k} 0 {{20f*cfac*wl}}" for k in range(5)]
    lines += ringcurve._load_lines("loop", str(run.corner.netlist))
    return lines


def ring_isf(run, band, vtune, period_guess):
    settle = 2.0e-9
    first = settle + 12 * period_guess
    width = 8e-12
    amp = KICK_CHARGE / width
    starts = [first + j * KICK_SPACING * period_guess + j * period_guess / KICKS
              for j in range(KICKS)]
    tstop = starts[-1] + (KICK_SPACING + 1) * period_guess
    kick = [(0.0, 0.0)]
    for s in starts:
        kick += [(s, 0.0), (s + 1e-12, amp), (s + 1e-12 + width, amp), (s + 2e-12 + width, 0.0)]
    probes = " ".join(f"v({n})" if n.startswith("ring") else f"v(xvco.{n})" for n in RING_NODES)
    lines = ring_deck(run, band, vtune) + [
        "Ikickp 0 ringp PWL(0 0 5p 1m 15p 1m 20p 0)",
        "Ikickn ringn 0 PWL(0 0 5p 1m 15p 1m 20p 0)",
        f"Iisf 0 ringp {pwl(kick)}",
        ".ic v(tap)=0",
        ".options method=trap rshunt=1e9 reltol=2e-4",
        f".tran 1p {tstop:.4e} 0 1.5p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata ring_isf.txt {probes}", ".endc", ".end"]
    run.spice("ring_isf", lines, outputs=("ring_isf.txt",))
    table = run.table("ring_isf.txt")
    t = table["time"]
    if t[-1] < 0.999 * tstop:
        raise FitError("ISF: run ended early")
    names = [k for k in table if k != "time"]
    if len(names) != len(RING_NODES):
        raise FitError(f"ISF: {len(names)} node waveforms, expected {len(RING_NODES)}")
    nodes = {n: table[k] for n, k in zip(RING_NODES, names)}
    edges = measure.crossings(t, nodes["ringp"] - nodes["ringn"], 0.0, rising=True)
    quiet = edges[(edges > settle) & (edges < first)]
    if quiet.size < 8:
        raise FitError("ISF: the ring did not start before the kicks")
    periods = np.diff(quiet)
    if np.ptp(periods) > 1e-2 * periods.mean():
        raise FitError("ISF: ring period not settled before the kicks")
    centres = [s + 1e-12 + width / 2 for s in starts]
    phases, delays, fitted = kick_response(edges, centres, guard=width)
    period = float(np.median(fitted))
    # bias points of the .noise runs, over one quiet period
    base = quiet[-3]
    bias_phase = np.arange(ISF_PHASES) / ISF_PHASES
    bias = [{n: float(np.interp(base + p * period, t, nodes[n])) for n in RING_NODES}
            for p in bias_phase]
    return period, phases, delays / KICK_CHARGE, bias_phase, bias


def ring_node_noise(run, band, vtune, bias, noise_f):
    """Short-circuit noise current into ringp with every ring node held at a bias point."""
    out = []
    for j, point in enumerate(bias):
        # tap held low: with the tap buffer at its threshold the TSPC divider's operating point
        # does not converge at ss_cold, and the buffer sits on s1p, not on ringp
        lines = ring_deck(run, band, vtune) + ["Vhold_tap tap 0 0"]
        for n in RING_NODES:
            node = n if n.startswith("ring") else f"xvco.{n}"
            lines.append(f"Vf_{n} {node} 0 {point[n]:.6f}")
        lines = [ln.replace("Vtune vtune 0 dc", "Vnin vtune 0 dc") for ln in lines]
        run_lines = lines[3:] + [".options rshunt=1e9"]
        out.append(current_noise(run, f"ring_noise_{j:02d}", run_lines, "Vf_ringp", noise_f))
    return np.array(out)


# RING SLOPE AT THE LOCK POINTS

LOCAL_V = 0.015                  # ring points either side of a lock point
LOCAL_EDGE = 0.005               # kept this far inside the window
LOCAL_MARGIN = 0.002             # a lock point this close to a span's end is measured again
LOCAL_ROUNDS = 4


def local_vtunes(vtune, v_lo, v_hi):
    """The two vtune points of a local slope around `vtune`, kept inside the window."""
    return [min(max(vtune + d, v_lo + LOCAL_EDGE), v_hi - LOCAL_EDGE) for d in (-LOCAL_V, LOCAL_V)]


def ring_local(run, points, v_lo, v_hi):
    """Ring frequency LOCAL_V either side of each (band, vtune), in one ngspice run, as the
    parameter file's ring_local entries."""
    pairs = [(int(b), local_vtunes(v, v_lo, v_hi)) for b, v in points]
    for b, (low, high) in pairs:
        if not high - low > LOCAL_V:
            raise FitError(f"ring: band {b} has no room for a local slope at the window's end")
    flat = [(b, v) for b, vs in pairs for v in vs]
    f = ringcurve.measure_points(str(run.corner.header), str(run.corner.netlist),
                                 str(run.dir), flat, load="loop", vdd=run.vdd,
                                 name="ringlocal", retry_points=True, **ringcurve.SURVEY)
    f = np.asarray(f, float).reshape(len(pairs), 2)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise FitError("ring: a NaN or missing frequency at a lock point")
    if np.any(f[:, 1] >= f[:, 0]):
        raise FitError("ring: a band does not slow down as vtune rises at its lock point")
    return [{"band": b, "vtune": vs, "f": row.tolist()} for (b, vs), row in zip(pairs, f)]


def lock_points(record):
    """Band and vtune at which the model locks in its rows: each cold-start ratio and the
    jitter run's ratio (the mean vtune over 256 cycles from lock), in that order."""
    sys.path.insert(0, str(bench.ROOT))
    from model.figures import JITTER_RATIO, RATIOS, cold_start
    from model.loop import ratio_loop
    from model.params import load_params
    params = load_params(record)
    points = {}
    for ratio in RATIOS:
        start = cold_start(params, ratio, seed=1)
        points[ratio] = (int(start["band"]), float(start["vtune"]))
    loop = ratio_loop(params, JITTER_RATIO, seed=1)
    loop.run_until_locked(4000)
    held = loop.run(256)
    points[JITTER_RATIO] = (int(loop.plant.band), float(np.mean(held.vtune)))
    return points


def uncovered(record, points):
    """Lock points that no local span of their band holds, at most one a band, ratio 24 first."""
    from model.params import load_params
    params = load_params(record)
    out, bands = [], set()
    for ratio in sorted(points, key=lambda r: (r != 24.0, r)):
        band, vtune = points[ratio]
        span = params.local_span(band, vtune)
        if span and span[0] + LOCAL_MARGIN <= vtune <= span[1] - LOCAL_MARGIN:
            continue
        if band not in bands:
            out.append((band, vtune))
            bands.add(band)
    return out


def lock_slopes(run, record):
    """Measure the ring around each model lock point and the pump's pulsed charge gain at the
    ratio-24 lock point's level, until every lock point lies inside a local span of its band.

    The lock points come from the model run on the record itself, so the pump gain first
    takes the DC currents; neither it nor the local points move the band the search picks,
    and the last round checks that."""
    record["cp_gain_up"], record["cp_gain_dn"] = record["icp_up"], record["icp_dn"]
    record["cp_gain_span"] = max(PULSE_OFFSETS) * 1e-12
    record["cp_q0"] = (record["icp_dn"] - record["icp_up"]) * record["pfd_reset"]
    record["ring_local"] = []
    level = None
    for _ in range(LOCAL_ROUNDS):
        points = lock_points(record)
        if level is None:
            level = points[24.0][1]
            start = time.time()
            gains, pulses = pump_gain(run, level)
            record.update(gains)
            print(f"fit: pump charge gain at {level:.4f} V took {time.time() - start:.0f} s",
                  file=sys.stderr, flush=True)
        missing = uncovered(record, points)
        if not missing:
            return points, level, pulses
        start = time.time()
        record["ring_local"] += ring_local(run, missing, record["v_lo"], record["v_hi"])
        print(f"fit: {2 * len(missing)} ring points at lock points took "
              f"{time.time() - start:.0f} s", file=sys.stderr, flush=True)
    raise FitError(f"ring: lock points {missing} still outside the local spans after "
                   f"{LOCAL_ROUNDS} rounds")


# THE FIT

def fit(corner):
    run = Run(corner)
    vdd = corner.vdd
    vmid, v_quarter = preset_levels(run)
    v_lo, v_hi = V_LO, vdd - V_HI_BELOW
    noise_f = np.logspace(3, 9, 6 * NOISE_DEC + 1)
    p = {"corner": corner.name, "vdd": vdd, "temp": corner.temp, "rfac": corner.rfac,
         "cfac": corner.cfac, "wl": corner.wl, "f_ref": F_REF,
         "vmid": vmid, "v_lo": v_lo, "v_hi": v_hi, "v_quarter": v_quarter}
    notes = [f"vmid {vmid:.4f} V and v_quarter {v_quarter:.4f} V: node A's DC level with preset "
             f"asserted at preset_sel 0 and 1 (bias, pump and filter, as in the preset_level "
             f"bench); the window's own middle and quarter are {0.5 * (v_lo + v_hi):.4f} and "
             f"{v_lo + 0.25 * (v_hi - v_lo):.4f} V"]

    # filter
    p.update(filter_values(run.netlist_text, corner.rfac, corner.cfac))

    # ring curves
    vtunes = [v_lo, vmid, v_hi]
    ring_f = ring_curves(run, vtunes)
    p["ring_vtune"] = vtunes
    p["ring_f"] = ring_f.tolist()

    # blocks
    p["bias_settle"] = bias_settle(run)
    p["icp_up"], p["icp_dn"] = pump_currents(run, vmid)
    p["pfd_reset"] = pfd_reset(run)
    cdac, cdac_on = cdac_charges(run, vmid)
    p.update(cdac)
    f_table = CDAC_TABLE_RATIO * F_REF
    _, level = ringcurve.pick_band({b: (np.array(vtunes), ring_f[b]) for b in range(NBANDS)},
                                   f_table, vmid)
    level = min(max(level, v_lo), v_hi)
    word = cdac_word(cdac, 0.5 * (p["icp_up"] + p["icp_dn"]), f_table)
    p.update(cdac_table(run, level, word))
    notes.append(f"cdac_table: charge at codes {list(CDAC_CODES)} with gain word {word} (the LMS "
                 f"target at {f_table / 1e9:.4f} GHz), node A at {level:.4f} V (the lock point "
                 f"there)")
    p["sampler_offset"] = sampler_offset(run)
    p["sampler_lag"] = run.sampler_lag
    p["first_division"], p["div_delay"] = divider_timing(run)
    p["fb_width"] = fb_pulse_width(run)

    # noise
    curves = {b: (np.array(vtunes), ring_f[b]) for b in range(NBANDS)}
    band, vtune = ringcurve.pick_band(curves, F_RING, vmid)
    vtune = min(max(vtune, v_lo), v_hi)
    guess = 1 / float(np.interp(vtune, vtunes, ring_f[band]))
    period, isf_phase, isf, bias_phase, bias = ring_isf(run, band, vtune, guess)
    node_in2 = ring_node_noise(run, band, vtune, bias, noise_f)
    p["ring_l_dbc"] = ring_phase_noise(1 / period, noise_f, isf_phase, isf, bias_phase,
                                       node_in2, nodes=len(RING_NODES)).tolist()
    notes.append(f"ring L(f): band {band}, vtune {vtune:.4f} V, {1e-9 / period:.4f} GHz; ISF from "
                 f"{KICKS} kicks of {KICK_CHARGE:.2g} C on ringp, node noise from .noise at "
                 f"{ISF_PHASES} bias points; the six ring nodes taken as equal")
    pump = pump_noise(run, vmid, noise_f)
    p["noise_f"] = noise_f.tolist()
    p["pump_in2"] = pump.tolist()
    notes.append("pump_in2: .noise of the pump and its bias block with up and dn both on, node A "
                 "at vmid")
    dac_in2, dac_op = cdac_noise(run, level, word, noise_f)
    p["cdac_in2"] = dac_in2.tolist()
    # the earlier stand-in, the pump's noise per ampere at the DAC's on-current, for comparison
    scaled = pump / (p["icp_up"] + p["icp_dn"]) * cdac_on
    p["cdac_in2_ratio_to_scaled"] = float(np.median(dac_in2 / scaled))
    notes.append(f"cdac_in2: .noise of the DAC and its bias block held in its pulse state (code "
                 f"32, gain word {word}, node A at {level:.4f} V; vbd {dac_op['vbd']:.3f} V, nref "
                 f"{dac_op['nref']:.3f} V), weighted by the pulse's duty in the model")

    # slope and pump gain at the lock points
    points, level, (offsets, charges, residual) = lock_slopes(run, p)
    notes.append("ring_local: ring points " + f"{1e3 * LOCAL_V:.0f}" + " mV either side of the "
                 "model's lock points (band, vtune): " + ", ".join(
                     f"ratio {r:g} {b} {v:.4f} V" for r, (b, v) in points.items()))
    notes.append(f"cp_gain_up, cp_gain_dn: PFD and pump, node A held at {level:.4f} V (ratio 24 "
                 f"lock point on the window's ring points), one comparison per reference period at fb - ref "
                 + ", ".join(f"{1e12 * o:.1f}" for o in offsets) + " ps, charges "
                 + ", ".join(f"{1e15 * q:.3f}" for q in charges) + " fC; rms residual "
                 f"{1e15 * residual:.3f} fC of the fit with cp_q0")

    bad = [k for k, v in p.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        raise FitError(f"not finite: {bad}")
    p["notes"] = notes
    return p


if __name__ == "__main__":
    import json
    print(json.dumps(fit(bench.Corner()), indent=1))
