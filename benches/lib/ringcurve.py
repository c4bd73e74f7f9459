"""Band tuning curves of the ring, loaded as in the loop."""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402  (run folders)
import measure  # noqa: E402  (the project's waveform measurements)

NBITS = 5
CAPS_TAP = 3.0e-15    # stand-in: divider TSPC clock input + retimer clock input
CAPS_RING = 3.0e-15   # stand-in: CML coupling capacitor in series with its input gate
# Largest step of any point: with the loop's loads on the ring, 7 ps steps (band 31, tt) and
# 4 ps steps (band 31, ff_cold) aborted with "timestep too small"; 3 ps ran at all five corners
# with the first-cut divider. With the slimmed blocks the fast bands at ff_cold stopped at 2-3 ps
# (CI run of the loop bench), hence the retries with halved steps in measure_points.
TMAX_CAP = 3e-12
RETRY_STEP_SCALES = (1.0, 0.5, 0.25)   # largest-step scale of each attempt (see measure_points)
# The survey of every band (the osc bench's tuning points and the model fit's ring curves and
# lock points): a charge tolerance of 1e-17 C, under the charge of the ring's smallest nodes, so
# that the truncation-error control sets the steps across the ring's and the divider's edges,
# and a largest step of 6 ps that then bounds only the quiet parts of a period; the default
# 0.8 ns of start-up and 1.2 ns window at band 0, both stretched by time_scale (a 0.8 ns window
# held only two tap edges of band 0 at the window's top at ss_hot). The slow bands, whose runs
# are the longest, gain the most. The loop benches' own picks keep the defaults, so that the
# settling run's behavioural ring and the transistor run's ring are read alike.
SURVEY = {"tstop": 2.0e-9, "tsettle": 0.8e-9, "cap": 6e-12, "chgtol": 1e-17}

ERROR_PATTERNS = re.compile(
    r"(error|abort|timestep too small|singular matrix|no convergence|not found|"
    r"unknown subckt|could not find|fatal|cannot|can't)", re.IGNORECASE)
# ngspice chatter that contains one of the words above but is not a failure
BENIGN = re.compile(r"(unrecognized parameter|warning: .* ignored|"
                    r"Note: .*|Using SPARSE|Doing analysis)", re.IGNORECASE)


class RingCurveError(RuntimeError):
    """A ring-curve simulation that failed or could not be measured."""


def header_param(header, name):
    """Value of `.param name=value` in the corner header file (a plain number)."""
    with open(header) as fh:
        for line in fh:
            m = re.match(r"\s*\.param\s+%s\s*=\s*([-+0-9.eE]+)" % name, line, re.IGNORECASE)
            if m:
                return float(m.group(1))
    raise RingCurveError(f"{header}: no .param {name}")



def run_deck(deck, log, workdir):
    """ngspice in batch mode on one deck of the work folder, its log written to `log`."""
    try:
        return subprocess.run(["ngspice", "-b", "-o", log, os.path.basename(deck)],
                              cwd=workdir, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                              text=True)
    except OSError as exc:
        raise RingCurveError(f"cannot run ngspice: {exc}") from exc

def write_spiceinit(workdir):
    """The .spiceinit every run needs: the BSIM-CMG OSDI model and one thread, moved into place
    whole (bench.write_spiceinit)."""
    bench.write_spiceinit(workdir)


def subckts_in(netlist):
    """Names of the subcircuits defined in a netlist file (lower case)."""
    names = set()
    with open(netlist) as fh:
        for line in fh:
            m = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if m:
                names.add(m.group(1).lower())
    return names


def _load_lines(load, netlist):
    wire = ["Cw_ringp ringp 0 {2f*cfac*wl}", "Cw_ringn ringn 0 {2f*cfac*wl}",
            "Cw_tap tap 0 {2f*cfac*wl}"]
    if load == "caps":
        return wire + [f"Cl_tap tap 0 {CAPS_TAP:.4g}",
                       f"Cl_ringp ringp 0 {CAPS_RING:.4g}",
                       f"Cl_ringn ringn 0 {CAPS_RING:.4g}"]
    if load not in ("loop", "buffer"):
        raise RingCurveError(f"unknown load option {load!r} (loop, buffer or caps)")
    have = subckts_in(netlist)
    need = {"div23_tspc", "retime", "cml", "bias"} if load == "loop" else {"cml", "bias"}
    if not need <= have:
        raise RingCurveError(f"load {load!r} needs subcircuits {sorted(need - have)} in {netlist}")
    lines = [
        "* the loop's loads on the ring (interfaces, 'The loop')",
        "Xbias vdd 0 iref_cp iref_dac vbn vmid vcm vdd 0 bias",
        "* bias current outputs sink from a diode-connected PMOS in the consumer; stand-in:",
        "Nld_cp iref_cp iref_cp vdd vdd pmos_lvt nfin=2",
        "Nld_dac iref_dac iref_dac vdd vdd pmos_lvt nfin=2",
    ]
    if load == "loop":
        lines += [
            "Xd1 tap vdd 0 0 mo1 o1 vdd 0 div23_tspc",
            "Xrt mo1 tap 0 fb cap vdd 0 retime",
            "Cw_fb fb 0 {4f*cfac*wl}",
            "Cw_mo1 mo1 0 {1f*cfac*wl}",
            "Cw_o1 o1 0 {1f*cfac*wl}",
        ]
    return wire + lines + [
        "Xcml ringp ringn vbn vcm outp outn vdd 0 cml",
        "Cg_outp outp 0 {5f*cfac}", "Cw_outp outp 0 {10f*cfac*wl}",
        "Cg_outn outn 0 {5f*cfac}", "Cw_outn outn 0 {10f*cfac*wl}",
        "Cw_vbn vbn 0 {10f*cfac*wl}", "Cw_vcm vcm 0 {10f*cfac*wl}",
    ]


def time_scale(band):
    """Run-length factor of a band: its period relative to band 0, roughly (slower bands get
    proportionally longer runs, start-up times and steps, so that every point has a similar
    number of cycles and of time points)."""
    return 1.0 + 0.12 * int(band)


def write_deck(path, header, netlist, points, vdd, load="loop", tstop=2.0e-9, tmax=2e-12,
               datadir=".", cap=None, chgtol=None):
    """Write the deck for `points` = [(band, vtune), ...]; tstop and tmax are band 0's, scaled
    by time_scale(band), and no step is longer than cap; chgtol, when given, is ngspice's charge
    tolerance (its default otherwise). Returns the data file names."""
    lines = [
        "* ringcurve: vco tuning points (generated by benches/lib/ringcurve.py)",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 {vdd}",
        "* the ring and its tap buffer have their own supply source, to read their power",
        "Vvco vddvco 0 {vdd}",
        "Vtune vtune 0 0.3",
    ]
    lines += [f"Vb{k} b{k} 0 0" for k in range(NBITS)]
    lines += ["Xvco vtune b0 b1 b2 b3 b4 ringp ringn tap vddvco 0 vco",
              "Cw_vtune vtune 0 {6f*cfac*wl}"]
    lines += [f"Cw_b{k} b{k} 0 {{20f*cfac*wl}}" for k in range(NBITS)]
    lines += _load_lines(load, netlist)
    lines += ["* kick: from its (metastable) operating point the ring is pushed apart by a 20 ps",
              "* current pulse into ringp and out of ringn (an ideal source of the bench)",
              "Ikickp 0 ringp PWL(0 0 5p 1m 15p 1m 20p 0)",
              "Ikickn ringn 0 PWL(0 0 5p 1m 15p 1m 20p 0)",
              "* operating point: the AC-coupled tap buffer sits at its threshold at DC, and the",
              "* TSPC divider's operating point with its clock at mid-level (and its dynamic nodes",
              "* without a DC path) does not converge at the cold corners: the tap is held at 0",
              "* for the operating point only (released at t = 0), and every node gets 1 GOhm",
              "* to ground (rshunt; 0.7 nA at most, nothing against the ring's mA)",
              ".ic v(tap)=0",
              ".options method=trap rshunt=1e9"
              + ("" if chgtol is None else f" chgtol={chgtol:g}"),
              ".control"]
    files = []
    for i, (band, vt) in enumerate(points):
        band = int(band)
        if not 0 <= band < 2 ** NBITS:
            raise RingCurveError(f"band {band} outside 0..{2 ** NBITS - 1}")
        lines.append(f"alter @vtune[dc] = {vt:.6f}")
        for k in range(NBITS):
            lines.append(f"alter @vb{k}[dc] = {vdd if (band >> k) & 1 else 0.0:.6f}")
        fname = os.path.join(datadir, f"pt{i:03d}.dat")
        files.append(fname)
        sc = time_scale(band)
        step = min(tmax * sc, TMAX_CAP if cap is None else cap)
        lines += [f"tran {step:.4g} {tstop * sc:.4g} 0 {step:.4g}",
                  f"wrdata {fname} v(ringp) v(ringn) v(tap) i(vvco)",
                  f"echo RINGCURVE_POINT {i} done",
                  "destroy all"]
    lines += ["echo RINGCURVE_ALL_DONE", "quit", ".endc", ".end", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(lines))
    return files


# A singular matrix met while dynamic gmin stepping finds the operating point, just before or
# inside it, is part of that search when the stepping completes: the transient then starts from
# the stepped operating point as from any other. The same holds when the gmin stepping fails and
# ngspice's source stepping, the next method it tries, completes (the cdac_charge deck of a
# planted fault at ss_cold met this); a search whose last method fails is left in the log.
_OP_CHATTER = (r"(?:[ \t]*\n|Warning: singular matrix:[^\n]*\n"
               r"|Warning: (?:Dynamic|True) gmin stepping failed\n"
               r"|Note: Starting (?:true gmin|source) stepping\n)*")
RECOVERED_OP = re.compile(
    r"(?:Warning: singular matrix:[^\n]*\n(?:[ \t]*\n)*)?"
    r"Note: Starting dynamic gmin stepping\n" + _OP_CHATTER +
    r"Note: (?:Dynamic gmin|True gmin|Source) stepping completed")


def recovered(text):
    """The log with every recovered operating-point search taken out."""
    return RECOVERED_OP.sub("Note: Operating point stepping completed", text)


def check_log(log, npoints):
    """Raise RingCurveError when the ngspice log shows an error, an abort or a missing point."""
    with open(log, errors="replace") as fh:
        text = recovered(fh.read())
    bad = [ln for ln in text.splitlines()
           if ERROR_PATTERNS.search(ln) and not BENIGN.search(ln)]
    if bad:
        raise RingCurveError(f"{log}: " + " | ".join(bad[:5]))
    done = len(re.findall(r"RINGCURVE_POINT \d+ done", text))
    if done != npoints or "RINGCURVE_ALL_DONE" not in text:
        raise RingCurveError(f"{log}: {done} of {npoints} points finished")


def stopped_points(log, npoints):
    """Indices of the points whose transient stopped with "timestep too small", read from the
    log of a deck that ran to its end; any other error, or a point that did not finish, raises."""
    with open(log, errors="replace") as fh:
        text = recovered(fh.read())
    segments = re.split(r"RINGCURVE_POINT (\d+) done", text)
    done = [int(i) for i in segments[1::2]]
    if done != list(range(npoints)) or "RINGCURVE_ALL_DONE" not in segments[-1]:
        raise RingCurveError(f"{log}: {len(done)} of {npoints} points finished")
    stopped = []
    for i, seg in enumerate(segments[0:-1:2]):
        bad = [ln for ln in seg.splitlines() if ERROR_PATTERNS.search(ln) and not BENIGN.search(ln)]
        if any("timestep too small" not in ln.lower() and "simulation(s) aborted" not in ln.lower()
               and "doanalyses" not in ln.lower() for ln in bad):
            raise RingCurveError(f"{log}: point {i}: " + " | ".join(bad[:3]))
        if bad:
            stopped.append(i)
    return stopped


def analyse_point(fname, vdd, tsettle, tstop, strict=True):
    """Frequency (Hz) and checks of one point's waveform file (strict=False: a failed tap check
    is recorded in 'problem' instead of raising; for sizing sweeps only)."""
    t, (vp, vn, vtap, ivco) = measure.read_wrdata(fname, 4)
    if t[-1] < 0.999 * tstop:
        raise RingCurveError(f"{fname}: run ended at {t[-1]:.4g} s of {tstop:.4g} s")
    edges = measure.crossings(t, vp - vn, 0.0, rising=True)
    f = measure.mean_frequency(edges, tsettle, tstop)
    m = t >= tsettle
    lo, hi = float(vtap[m].min()), float(vtap[m].max())
    problem = ""
    if lo > 0.1 * vdd or hi < 0.9 * vdd:
        problem = f"{fname}: tap swings {lo:.3f}..{hi:.3f} V, not rail to rail"
    try:
        ftap = measure.mean_frequency(measure.crossings(t, vtap, vdd / 2, rising=True),
                                      tsettle, tstop)
    except measure.MeasureError as exc:
        ftap = float("nan")
        problem = problem or f"{fname}: tap: {exc}"
    if not problem and abs(ftap / f - 1) > 5e-3:
        problem = f"{fname}: tap at {ftap / 1e9:.4f} GHz, ring at {f / 1e9:.4f} GHz"
    if problem and strict:
        raise RingCurveError(problem)
    # power of ring + tap over whole periods of the measured window
    e = edges[edges >= tsettle]
    p = measure.mean_power(t, ivco, vdd, e[0], e[-1])
    swing = float(np.ptp(vp[m]))
    # duty of the differential ring output (rising to falling crossing over the period)
    fall = measure.crossings(t, vp - vn, 0.0, rising=False)
    e, fl = edges[edges >= tsettle], fall[fall >= tsettle]
    fl = fl[fl > e[0]]
    k = min(len(e) - 1, len(fl))
    duty = float(np.mean((fl[:k] - e[:k]) / np.diff(e)[:k])) if k > 0 else float("nan")
    return {"f": f, "ftap": ftap, "power": p, "ring_swing": swing, "tap_lo": lo, "tap_hi": hi,
            "duty": duty, "problem": problem, "file": fname}


def measure_points(header, netlist, workdir, points, load="loop", vdd=None, tstop=2.0e-9,
                   tmax=2e-12, tsettle=0.8e-9, name="ringcurve", details=False, strict=True,
                   retry_points=False, cap=TMAX_CAP, chgtol=None):
    """Simulate every (band, vtune) point in one ngspice run; return their frequencies.

    header   corner header file (.include of the models, .temp, .param vdd rfac cfac wl)
    netlist  file with the blocks' .subckt definitions (vco; for load="loop" also div23_tspc,
             retime, cml, bias)
    workdir  folder to work in (deck, log, waveform files and .spiceinit go there)
    points   list of (band 0..31, vtune in volts)
    load     "loop" (the loop's blocks and wire loads), "buffer" (the same without the divider
             and retimer on the tap) or "caps" (stand-in capacitors)
    vdd      supply in volts; default: the header's .param vdd
    tstop, tmax, tsettle  run length, maximum step and start-up time of band 0 (each scaled by
             time_scale(band) for the slower bands); frequency from the window tsettle..tstop
    cap, chgtol  largest step of any point (halved on each rerun) and the charge tolerance
             (None: ngspice's default); SURVEY holds the survey's settings
    Returns a numpy array of frequencies in Hz (details=True: a list of dicts with f, ftap,
    power (W, ring + tap), ring_swing, tap_lo, tap_hi, duty of ringp - ringn, problem).
    Raises RingCurveError on any failure (strict=False lets a tap that fails its check through,
    noted in 'problem': for sizing sweeps, never for a figure).
    retry_points=True reruns only the points that stopped with "timestep too small" at the
    halved step, not the whole deck.
    """
    if not points:
        raise RingCurveError("no points")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    if vdd is None:
        vdd = header_param(header, "vdd")
    write_spiceinit(workdir)
    datadir = os.path.join(workdir, name + "_data")
    os.makedirs(datadir, exist_ok=True)
    for old in os.listdir(datadir):
        os.remove(os.path.join(datadir, old))
    if retry_points:
        return _measure_retrying_points(header, netlist, workdir, points, load, vdd, tstop, tmax,
                                        tsettle, name, details, strict, cap, chgtol)
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    # A run that stops with "timestep too small" (seen on the fast bands at ff_cold, trouble
    # node the ring's supply) is run again with the largest step halved, twice at most; any
    # other failure, or a third stop, raises.
    for attempt, scale in enumerate(RETRY_STEP_SCALES):
        files = write_deck(deck, header, netlist, points, vdd, load, tstop, tmax * scale,
                           datadir=os.path.relpath(datadir, workdir), cap=cap * scale,
                           chgtol=chgtol)
        proc = run_deck(deck, log, workdir)
        with open(log, errors="replace") as fh:
            too_small = "timestep too small" in fh.read().lower()
        if too_small and attempt + 1 < len(RETRY_STEP_SCALES):
            os.replace(log, f"{log}.step{attempt}")
            continue
        if proc.returncode != 0:
            raise RingCurveError(f"ngspice exit {proc.returncode}: {proc.stderr.strip()[-500:]}")
        check_log(log, len(points))
        break
    out = []
    for (band, _), fname in zip(points, files):
        sc = time_scale(band)
        try:
            out.append(analyse_point(os.path.join(workdir, fname), vdd, tsettle * sc,
                                     tstop * sc, strict))
        except measure.MeasureError as exc:
            raise RingCurveError(str(exc)) from exc
    if details:
        return out
    return np.array([d["f"] for d in out])


def drift(header, netlist, workdir, band, vtune, load="loop", vdd=None, trun=100e-9,
          tlate=20e-9, early=(12e-9, 24e-9), tsettle=0.8e-9, tstop=2.0e-9, name="drift"):
    """One run of `trun` at a band and vtune. Returns f_early, f_points and f_late (Hz) and
    ppm and points_ppm: the change from the `early` window (absolute times), and from the
    window in which measure_points takes a point (tsettle..tstop, band 0's, scaled by
    time_scale(band)), to the last `tlate` of the run, signed (negative: the ring slows)."""
    scale = time_scale(band)
    if not trun - tlate >= max(early[1], tstop * scale):
        raise RingCurveError(f"late window from {(trun - tlate) * 1e9:.1f} ns overlaps the "
                             f"earlier windows")
    late = measure_points(header, netlist, workdir, [(band, vtune)], load=load, vdd=vdd,
                          tstop=trun / scale, tsettle=(trun - tlate) / scale, name=name,
                          details=True, retry_points=True)[0]
    try:
        t, (vp, vn, _, _) = measure.read_wrdata(late["file"], 4)
        edges = measure.crossings(t, vp - vn, 0.0, rising=True)
        f_late = measure.mean_frequency(edges, trun - tlate, trun)
        f_early = measure.mean_frequency(edges, *early, f_expected=f_late)
        f_points = measure.mean_frequency(edges, tsettle * scale, tstop * scale,
                                          f_expected=f_late)
    except measure.MeasureError as exc:
        raise RingCurveError(str(exc)) from exc
    return {"f_early": f_early, "f_points": f_points, "f_late": f_late,
            "ppm": 1e6 * (f_late / f_early - 1.0), "points_ppm": 1e6 * (f_late / f_points - 1.0)}


def curve(header, netlist, workdir, bands, vtunes, load="loop", **kw):
    """Tuning curves: {band: (vtunes array, frequencies array in Hz)} from one ngspice run."""
    pts = [(b, v) for b in bands for v in vtunes]
    f = measure_points(header, netlist, workdir, pts, load=load, **kw)
    n = len(vtunes)
    return {b: (np.array(vtunes, float), f[i * n:(i + 1) * n]) for i, b in enumerate(bands)}


def pick_band(curve, f_target, vmid):
    """Choose the band as the band search does and predict vtune.

    curve    {band: (vtunes, freqs)} as returned by `curve` (at least two vtunes a band)
    f_target frequency to reach (Hz, same unit as the curve)
    vmid     vtune at which the search compares the bands (the window's middle)
    The band is the one whose frequency at vmid (interpolated in its curve) is closest to the
    target, from above or below; vtune is where that band's curve (linear between its points,
    extended linearly beyond its ends) meets the target. Returns (band, vtune_predicted).
    """
    best, best_d = None, None
    for band, (vt, f) in curve.items():
        vt, f = np.asarray(vt, float), np.asarray(f, float)
        order = np.argsort(vt)
        fm = float(np.interp(vmid, vt[order], f[order]))
        d = abs(fm - f_target)
        if best_d is None or d < best_d:
            best, best_d = band, d
    vt, f = (np.asarray(a, float) for a in curve[best])
    order = np.argsort(f)          # frequency rises as vtune falls (Kvco < 0)
    vt, f = vt[order], f[order]
    if f_target <= f[0]:
        i0, i1 = 0, 1
    elif f_target >= f[-1]:
        i0, i1 = len(f) - 2, len(f) - 1
    else:
        i1 = int(np.searchsorted(f, f_target))
        i0 = i1 - 1
    v = vt[i0] + (f_target - f[i0]) * (vt[i1] - vt[i0]) / (f[i1] - f[i0])
    return best, float(v)


def _measure_retrying_points(header, netlist, workdir, points, load, vdd, tstop, tmax, tsettle,
                             name, details, strict, cap, chgtol):
    files = {}
    todo = list(range(len(points)))
    for attempt, scale in enumerate(RETRY_STEP_SCALES):
        tag = f"{name}_{attempt}"
        datadir = os.path.join(workdir, tag + "_data")
        os.makedirs(datadir, exist_ok=True)
        for old in os.listdir(datadir):
            os.remove(os.path.join(datadir, old))
        deck = os.path.join(workdir, tag + ".sp")
        log = os.path.join(workdir, tag + ".log")
        names = write_deck(deck, header, netlist, [points[i] for i in todo], vdd, load, tstop,
                           tmax * scale, datadir=os.path.relpath(datadir, workdir),
                           cap=cap * scale, chgtol=chgtol)
        proc = run_deck(deck, log, workdir)
        if proc.returncode != 0:
            raise RingCurveError(f"ngspice exit {proc.returncode}: {proc.stderr.strip()[-500:]}")
        stopped = stopped_points(log, len(todo))
        for k, i in enumerate(todo):
            if k not in stopped:
                files[i] = names[k]
        todo = [todo[k] for k in stopped]
        if not todo:
            break
    if todo:
        raise RingCurveError(f"points {todo} stopped with timestep too small at every step")
    out = []
    for i, (band, _) in enumerate(points):
        sc = time_scale(band)
        try:
            out.append(analyse_point(os.path.join(workdir, files[i]), vdd, tsettle * sc,
                                     tstop * sc, strict))
        except measure.MeasureError as exc:
            raise RingCurveError(str(exc)) from exc
    if details:
        return out
    return np.array([d["f"] for d in out])
