"""Duty cycle of the CML output under threshold mismatch, ring and buffer free-running (`duty`)."""
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
from bench import Corner, emit, main_guard, BenchError  # noqa: E402
import measure  # noqa: E402
import ringcurve  # noqa: E402

TARGETS = (2.5e9, 3.0e9, 3.3e9)
SEEDS = tuple(range(701, 731))   # one numpy Generator a sample, the same draws at every corner
SIGMA_ONE_FIN = 0.035            # threshold sigma of a 1-fin device (V)
MISMATCHED = ("vco", "cml")
VT_LOW = 0.15
VT_HIGH_BELOW = 0.20
COARSE_BANDS = (0, 8, 16)
PICK_PERIODS = 6                 # target periods after T_START in the vtune runs

# Each sample starts from the operating point with the ring's kick and is measured over
# PERIODS whole periods from T_START. These short runs read 0.10 to 0.13 % above 12 ns runs at
# 1 ps measured over their last periods (make duty-step at tt, nominal and seeds 701 and 702 at
# every target), because the buffer's 0.8 ns input coupling has not settled by T_START. Starting
# at three time constants (2.4 ns) would make every run half as long again.
T_START = 1.2e-9
PERIODS = 3
STEP = 5e-12
SWING_MIN = 0.1                  # least peak of outp - outn on either side (V)
FREQ_TOL = 0.05                  # largest error of a point's frequency against its target


class DutyError(BenchError):
    """A mismatch netlist or duty record that cannot give a figure."""


# MISMATCH DRAWS

def devices(netlist_text, cells=MISMATCHED):
    """[(instance path, total fins)] of every transistor in the named subcircuits, sorted by
    path, so the draws do not depend on the order of the netlist."""
    found, inside = [], None
    for number, line in enumerate(netlist_text.splitlines(), start=1):
        line = line.split("$")[0]
        head = re.match(r"\s*\.(subckt|ends)\b\s*(\S*)", line, re.I)
        if head:
            inside = head.group(2).lower() if head.group(1).lower() == "subckt" else None
            continue
        if inside not in cells or not re.match(r"\s*N", line, re.I):
            continue
        name = line.split()[0].lower()
        fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.I)
        if not fins or int(fins.group(1)) < 1:
            raise DutyError(f"line {number}: transistor {name} without a fin count")
        total = int(fins.group(1))
        for key in ("nf", "m"):
            more = re.search(rf"\b{key}\s*=\s*(\S+)", line, re.I)
            if more:
                try:
                    total *= int(more.group(1))
                except ValueError as exc:
                    raise DutyError(f"line {number}: {key}={more.group(1)}") from exc
        found.append((f"n.x{inside}.{name}", total))
    missing = set(cells) - {path.split(".")[1][1:] for path, _ in found}
    if missing:
        raise DutyError(f"no transistors of {sorted(missing)} in the netlist")
    return sorted(found)


def draws(device_list, seed):
    """{instance path: delvtrand in volts} of one sample."""
    rng = np.random.default_rng(seed)
    return {path: float(rng.standard_normal() * SIGMA_ONE_FIN / np.sqrt(fins))
            for path, fins in sorted(device_list)}


# BAND CHOICE

def choose_bands(bands, freqs, targets):
    """The band nearest each target at vmid, from a few bands measured there. The period is
    interpolated linearly in the code between the measured bands, because every code adds the
    same capacitance."""
    bands = np.asarray(bands, float)
    freqs = np.asarray(freqs, float)
    usable = np.all(np.isfinite(freqs) & (freqs > 0))
    if len(bands) < 2 or bands.shape != freqs.shape or not usable:
        raise DutyError(f"band frequencies {freqs} for bands {bands}")
    order = np.argsort(bands)
    bands, periods = bands[order], 1.0 / freqs[order]
    if np.any(np.diff(periods) <= 0):
        raise DutyError("the ring does not slow down with the band code")
    codes = np.arange(int(bands[0]), int(bands[-1]) + 1)
    slope = (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
    est = np.interp(codes, bands, periods)
    # beyond the last measured band, the line through the last two
    out = []
    for f in targets:
        p = 1.0 / f
        if p > periods[-1]:
            code = int(round(bands[-1] + (p - periods[-1]) / slope))
            out.append(min(code, 2 ** ringcurve.NBITS - 1))
        else:
            out.append(int(codes[np.argmin(np.abs(est - p))]))
    return out


def pick(c, samples):
    """(band, vtune) for each target from this corner's ring, loaded as in this bench. A few
    bands at vmid choose the band, and the chosen bands' runs at both ends and the middle of
    the control window give vtune."""
    vmid = c.vdd / 2 - 0.025
    window_vts = [VT_LOW, vmid, c.vdd - VT_HIGH_BELOW]
    coarse = ringcurve.curve(str(c.header), str(c.netlist), str(c.dir / "ring"), COARSE_BANDS,
                             [vmid], load="buffer", name="bands", tstop=1.4e-9, tsettle=0.5e-9,
                             retry_points=True)
    bands = choose_bands(COARSE_BANDS, [coarse[b][1][0] for b in COARSE_BANDS], TARGETS)

    nominal = samples[0][1]
    points = [(band, vt, nominal, T_START + PICK_PERIODS / target, STEP)
              for band, target in zip(bands, TARGETS) for vt in window_vts]
    files = run_points(c, points, "pick")
    chosen = []
    for k, (band, target) in enumerate(zip(bands, TARGETS)):
        freqs = []
        for name, (_, vt, _, t_stop, _) in zip(files[3 * k:3 * k + 3], points[3 * k:3 * k + 3]):
            try:
                t, (outp, outn) = measure.read_wrdata(str(name), 2)
                if t[-1] < t_stop * (1 - 1e-6):
                    raise measure.MeasureError(f"run ended at {t[-1]:.4g} s of {t_stop:.4g} s")
                rise = measure.crossings(t, outp - outn, 0.0, rising=True)
                freqs.append(measure.mean_frequency(rise, T_START, t_stop))
            except measure.MeasureError as exc:
                raise DutyError(f"band {band} at vtune {vt:.3f} V: {exc}") from exc
        if not freqs[0] > freqs[1] > freqs[2]:
            raise DutyError(f"band {band}: the ring does not slow down as vtune rises")
        vt = ringcurve.pick_band({band: (window_vts, freqs)}, target, vmid)[1]
        if not window_vts[0] <= vt <= window_vts[-1]:
            raise DutyError(f"{target / 1e9:.2f} GHz needs vtune {vt:.3f} V in band {band}, "
                            "outside the control window")
        chosen.append((band, vt))
        print(f"duty: {target / 1e9:.2f} GHz from band {band} at vtune {vt:.4f} V", flush=True)
    return chosen


# DUTY RUNS

def duty_pct(t, outp, outn, t_start, t_end, f_expected):
    """Duty cycle of outp - outn in percent over the whole periods of the window. The output
    must swing at least SWING_MIN either side of zero there, so a dead buffer that only
    crosses zero in its noise is refused, and its rising crossings must come within FREQ_TOL
    of f_expected."""
    t, (vp, vn) = measure.check_record(t, outp, outn)
    measure.check_window(t, t_start, t_end, "duty window")
    inside = (t >= t_start) & (t <= t_end)
    v = vp[inside] - vn[inside]
    if v.max() < SWING_MIN or v.min() > -SWING_MIN:
        raise measure.MeasureError(f"outp - outn swings {v.min():.3f} to {v.max():.3f} V in "
                                   f"the window, {SWING_MIN} V either side needed")
    freq = measure.mean_frequency(measure.crossings(t, vp - vn, 0.0, rising=True), t_start,
                                  t_end, f_expected)
    if abs(freq / f_expected - 1) > FREQ_TOL:
        raise measure.MeasureError(f"outp - outn at {freq / 1e9:.4f} GHz, "
                                   f"{f_expected / 1e9:.4f} GHz expected")
    return 100.0 * measure.duty_cycle(t, vp, vn, t_start, t_end, f_expected)


def window(target, t_stop=None):
    """(start, end) of a point's duty window, and so its run length: PERIODS whole periods
    from T_START, or the last PERIODS before t_stop."""
    length = (PERIODS + 1.2) / target
    if t_stop is None:
        return T_START, T_START + length
    return t_stop - length, t_stop


def write_deck(path, c, points, scale, datadir):
    """One deck for every point (band, vtune, {device: delvtrand}, run length, largest step
    before the scale), each run from its own operating point."""
    vdd = c.vdd
    lines = [
        "* duty: ring and CML buffer under threshold mismatch (generated by benches/duty.py)",
        f".include {c.header}",
        f".include {c.netlist}",
        "Vdd vdd 0 {vdd}",
        "Vtune vtune 0 0.3",
    ]
    lines += [f"Vb{k} b{k} 0 0" for k in range(ringcurve.NBITS)]
    lines += ["Xvco vtune b0 b1 b2 b3 b4 ringp ringn tap vdd 0 vco",
              "Cw_vtune vtune 0 {6f*cfac*wl}"]
    lines += [f"Cw_b{k} b{k} 0 {{20f*cfac*wl}}" for k in range(ringcurve.NBITS)]
    lines += ringcurve._load_lines("buffer", str(c.netlist))
    lines += ["* kick apart from the metastable operating point, as in the ring curves",
              "Ikickp 0 ringp PWL(0 0 5p 1m 15p 1m 20p 0)",
              "Ikickn ringn 0 PWL(0 0 5p 1m 15p 1m 20p 0)",
              ".ic v(tap)=0",
              ".options method=trap rshunt=1e9",
              ".control"]
    files = []
    for i, (band, vt, offsets, t_stop, step) in enumerate(points):
        lines.append(f"alter @vtune[dc] = {vt:.6f}")
        lines += [f"alter @vb{k}[dc] = {vdd if (band >> k) & 1 else 0.0:.6f}"
                  for k in range(ringcurve.NBITS)]
        lines += [f"alter @{dev}[delvtrand] = {dv:.6f}" for dev, dv in offsets.items()]
        name = f"{datadir}/pt{i:03d}.dat"
        files.append(name)
        lines += [f"tran {step * scale:.4g} {t_stop:.9g} 0 {step * scale:.4g}",
                  f"wrdata {name} v(outp) v(outn)",
                  f"echo RINGCURVE_POINT {i} done",
                  "destroy all"]
    lines += ["echo RINGCURVE_ALL_DONE", "quit", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return files


def run_points(c, points, name="duty"):
    """Waveform file of every point. A point that stops on "timestep too small" runs again in
    a second deck at half the step, and once more at a quarter."""
    files, todo = {}, list(range(len(points)))
    for attempt, scale in enumerate(ringcurve.RETRY_STEP_SCALES):
        tag = f"{name}_{attempt}"
        datadir = c.dir / f"{tag}_data"
        datadir.mkdir(exist_ok=True)
        for old in datadir.iterdir():
            old.unlink()
        deck = c.dir / f"{tag}.sp"
        names = write_deck(deck, c, [points[i] for i in todo], scale, datadir.name)
        proc = ringcurve.run_deck(str(deck), str(c.dir / f"{tag}.log"), str(c.dir))
        if proc.returncode != 0:
            raise DutyError(f"ngspice exit {proc.returncode}: {proc.stderr.strip()[-500:]}")
        stopped = ringcurve.stopped_points(c.dir / f"{tag}.log", len(todo))
        for k, i in enumerate(todo):
            if k not in stopped:
                files[i] = c.dir / names[k]
        todo = [todo[k] for k in stopped]
        if not todo:
            return [files[i] for i in range(len(points))]
        print(f"duty: {len(todo)} points stopped on the time step, rerun with the step "
              f"x{scale / 2:g}", flush=True)
    raise DutyError(f"points {todo} stopped on the time step at every step")


def measure_point(name, target, start, end):
    """Duty (%), frequency (Hz) and the least peak of outp - outn on either side (V) of one
    point's waveform file."""
    t, (outp, outn) = measure.read_wrdata(str(name), 2)
    if t[-1] < end * (1 - 1e-6):
        raise measure.MeasureError(f"{name}: run ended at {t[-1]:.4g} s of {end:.4g} s")
    end = min(end, t[-1])     # the last time point as written, a rounding below the deck's
    duty = duty_pct(t, outp, outn, start, end, target)
    rise = measure.crossings(t, outp - outn, 0.0, rising=True)
    inside = (t >= start) & (t <= end)
    peak = min((outp - outn)[inside].max(), -(outp - outn)[inside].min())
    return duty, measure.mean_frequency(rise, start, end, target), peak


def samples_of(c):
    device_list = devices(c.netlist.read_text())
    samples = [("nominal", {path: 0.0 for path, _ in device_list})]
    return samples + [(f"seed{seed}", draws(device_list, seed)) for seed in SEEDS]


def sign_off(c):
    samples = samples_of(c)
    chosen = pick(c, samples)
    points, labels = [], []
    for (band, vt), target in zip(chosen, TARGETS):
        for label, offsets in samples:
            points.append((band, vt, offsets, window(target)[1], STEP))
            labels.append((target, label))
    files = run_points(c, points)

    results = []
    for (target, label), name in zip(labels, files):
        try:
            duty, freq, peak = measure_point(name, target, *window(target))
        except measure.MeasureError as exc:
            raise DutyError(f"{target / 1e9:.2f} GHz, {label}: {exc}") from exc
        results.append((target, label, duty, freq, peak))

    with open(c.dir / "duty_samples.txt", "w") as fh:
        fh.write(f"# duty bench, corner {c.name}, wl {c.wl:g}: target GHz, sample, duty %, "
                 "measured GHz, least peak of outp - outn V\n")
        for target, label, duty, freq, peak in results:
            fh.write(f"{target / 1e9:.2f} {label:>8s} {duty:8.3f} {freq / 1e9:8.4f} "
                     f"{peak:6.3f}\n")
    for target in TARGETS:
        mine = [r for r in results if r[0] == target]
        nominal, spread = mine[0], [r[2] for r in mine[1:]]
        print(f"duty: {target / 1e9:.2f} GHz nominal {nominal[2]:.3f} % at "
              f"{nominal[3] / 1e9:.4f} GHz, samples {min(spread):.3f} to {max(spread):.3f} %, "
              f"outp - outn peak at least {min(r[4] for r in mine):.3f} V", flush=True)
        print(f"duty_nominal_pct_{target / 1e9:.1f}ghz {nominal[2]:.3f}", flush=True)
    for target, label, duty, _, _ in results:
        if label != "nominal":
            emit("duty_pct", duty)


# REFERENCE RUNS

REFERENCE_SAMPLES = 3            # nominal and the first two seeds
REFERENCE_STEP = 1e-12
REFERENCE_STOP = 12e-9


def reference(c):
    """The bench's short runs against 12 ns runs at 1 ps, measured over their last periods,
    on a few samples at every target; prints the largest difference."""
    samples = samples_of(c)[:REFERENCE_SAMPLES]
    chosen = pick(c, samples)
    points, cases = [], []
    for (band, vt), target in zip(chosen, TARGETS):
        for label, offsets in samples:
            points.append((band, vt, offsets, window(target)[1], STEP))
            points.append((band, vt, offsets, REFERENCE_STOP, REFERENCE_STEP))
            cases.append((target, label))
    files = run_points(c, points)
    worst = 0.0
    for k, (target, label) in enumerate(cases):
        short = measure_point(files[2 * k], target, *window(target))[0]
        long = measure_point(files[2 * k + 1], target, *window(target, REFERENCE_STOP))[0]
        worst = max(worst, abs(short - long))
        print(f"duty: {target / 1e9:.2f} GHz {label}: {short:.3f} % in the bench's run, "
              f"{long:.3f} % at {REFERENCE_STEP * 1e12:g} ps after {REFERENCE_STOP * 1e9:g} ns",
              flush=True)
    emit("short_run_error_pct", worst)


def main():
    c = Corner()
    start = time.time()
    if "--reference" in sys.argv[1:]:
        reference(c)
    else:
        sign_off(c)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"duty: {time.time() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s of "
          "one core in ngspice", flush=True)


if __name__ == "__main__":
    main_guard(main)
