import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give the asked figure."""


# A loop running a few percent off its target still prints its lock error, while a dead,
# short or half-rate output is refused.
COUNT_TOL = 0.05        # edges in a window against window x expected frequency
COVER_PERIODS = 1.25    # largest distance of the first and last edge from the window's ends
GAP_PERIODS = 2.0       # largest gap between neighbouring edges
CHATTER_PERIODS = 0.5   # smallest gap between neighbouring edges
CARRIER_MIN = 0.1       # carrier amplitude against half the waveform's swing
SPUR_PERIODS = 40       # reference periods a spur window needs at least
FLOOR_BINS = 512        # phase bins of the mean cycle behind the spur floor
FLOOR_PHASES = 16       # carrier phases against the time grid tried for the spur floor


# READERS

def _check_table(path, t, data):
    if not np.all(np.isfinite(data)):
        row, col = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}: {data[row, col]} in row {row + 1}, column {col + 1}")
    back = np.nonzero(np.diff(t) < 0)[0]
    if len(back):
        raise MeasureError(f"{path}: time steps back at {t[back[0]]:.6g} s")
    # ngspice repeats a time point at a breakpoint; the last sample of each time is kept
    return np.append(np.diff(t) > 0, True)


def read_wrdata(path, ncols=None):
    """Read an ngspice `wrdata` file of (scale, value) column pairs. Returns (t, [v1, v2, ...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.size == 0 or data.shape[1] % 2:
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns, expected pairs")
    t = data[:, 0]
    keep = _check_table(path, t, data)
    vals = [data[keep, 2 * k + 1] for k in range(data.shape[1] // 2)]
    if ncols is not None and len(vals) != ncols:
        raise MeasureError(f"{path}: {len(vals)} vectors, expected {ncols}")
    return t[keep], vals


def read_table(path):
    """Read a `wrdata` file written with `wr_singlescale` and `wr_vecnames`. Returns
    {name: array}, with the time under "time"."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names for "
                           f"{data.shape[1] if data.size else 0} columns")
    t = data[:, 0]
    keep = _check_table(path, t, data)
    out = {"time": t[keep]}
    for k, name in enumerate(names[1:], start=1):
        out[name] = data[keep, k]
    return out


# RECORD AND WINDOW CHECKS

def check_record(t, *values):
    """Time and value arrays as floats. Refuses unequal lengths, a NaN or inf, and time that
    does not increase."""
    t = np.asarray(t, float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError(f"record of {t.size} time points")
    out = []
    for v in values:
        v = np.asarray(v, float)
        if v.shape != t.shape:
            raise MeasureError(f"{v.size} values for {len(t)} time points")
        out.append(v)
    for name, x in [("time", t)] + [(f"value {k + 1}", v) for k, v in enumerate(out)]:
        bad = np.nonzero(~np.isfinite(x))[0]
        if len(bad):
            raise MeasureError(f"{x[bad[0]]} in {name} at point {bad[0]} of the record")
    back = np.nonzero(np.diff(t) <= 0)[0]
    if len(back):
        raise MeasureError(f"time does not increase after {t[back[0]]:.6g} s")
    return t, out


def check_window(t, t_start, t_end, what="window"):
    if not (np.isfinite(t_start) and np.isfinite(t_end) and t_end > t_start):
        raise MeasureError(f"{what} [{t_start:.6g}, {t_end:.6g}] s is empty")
    if t_start < t[0] or t_end > t[-1]:
        raise MeasureError(f"{what} [{t_start:.6g}, {t_end:.6g}] s outside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")


def check_edges(edges, t_start, t_end, f_expected=None):
    """The edges inside [t_start, t_end], refused unless they cover the window.

    With f_expected, the count must match the window times f_expected within COUNT_TOL, and
    the first and last edge must lie within COVER_PERIODS expected periods of the window's
    ends. Without it the median period stands in for the expected one, so a dead stretch at an
    end or a gap is still caught but a wrong rate is not. Every gap must lie between
    CHATTER_PERIODS and GAP_PERIODS periods.
    """
    e = np.asarray(edges, float)
    if e.ndim != 1:
        raise MeasureError("edges are not a list of times")
    if not np.all(np.isfinite(e)):
        raise MeasureError(f"{np.count_nonzero(~np.isfinite(e))} edges are NaN or inf")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edge times do not increase")
    if not (np.isfinite(t_start) and np.isfinite(t_end) and t_end > t_start):
        raise MeasureError(f"window [{t_start:.6g}, {t_end:.6g}] s is empty")
    e = e[(e >= t_start) & (e <= t_end)]
    if len(e) < 3:
        raise MeasureError(f"only {len(e)} edges in [{t_start:.6g}, {t_end:.6g}] s")

    if f_expected is None:
        period = float(np.median(np.diff(e)))
    else:
        if not (np.isfinite(f_expected) and f_expected > 0):
            raise MeasureError(f"expected frequency {f_expected} Hz")
        period = 1.0 / f_expected
        count = (t_end - t_start) * f_expected
        if abs(len(e) - count) > COUNT_TOL * count + 1:
            raise MeasureError(f"{len(e)} edges in [{t_start:.6g}, {t_end:.6g}] s, "
                               f"{count:.0f} expected")

    if e[0] - t_start > COVER_PERIODS * period or t_end - e[-1] > COVER_PERIODS * period:
        raise MeasureError(f"edges cover [{e[0]:.6g}, {e[-1]:.6g}] s of the window "
                           f"[{t_start:.6g}, {t_end:.6g}] s")
    gaps = np.diff(e)
    k = int(np.argmax(gaps))
    if gaps[k] > GAP_PERIODS * period:
        raise MeasureError(f"no edge for {gaps[k]:.4g} s after {e[k]:.6g} s")
    k = int(np.argmin(gaps))
    if gaps[k] < CHATTER_PERIODS * period:
        raise MeasureError(f"edges only {gaps[k]:.4g} s apart at {e[k]:.6g} s")
    return e


# FREQUENCY

def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses `level` (rising or falling), linearly interpolated."""
    t, (v,) = check_record(t, v)
    if not np.isfinite(level):
        raise MeasureError(f"crossing level {level}")
    v = v - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def mean_frequency(edges, t_start, t_end, f_expected=None):
    """Mean frequency of the edges inside [t_start, t_end]: (edges - 1) / (last - first).
    The edges must cover the window (check_edges); give f_expected wherever it is known."""
    e = check_edges(edges, t_start, t_end, f_expected)
    return (len(e) - 1) / (e[-1] - e[0])


def lock_ppm(edges, f_target, t_start, t_end):
    """Absolute mean frequency error over the window, in ppm of f_target."""
    f = mean_frequency(edges, t_start, t_end, f_expected=f_target)
    return abs(f / f_target - 1.0) * 1e6


def window_periods(t_end, period, count):
    """Start time of a window of `count` whole periods ending at t_end."""
    return t_end - count * period


def duty_cycle(t, outp, outn, t_start, t_end, f_expected=None):
    """Duty cycle of outp - outn over the whole periods inside the window, as a fraction: time
    from each rising zero crossing to the next falling one, over the period.

    Both edge sets must cover the window (check_edges) and alternate, one falling crossing in
    every period.
    """
    t, (vp, vn) = check_record(t, outp, outn)
    check_window(t, t_start, t_end)
    v = vp - vn
    rise = check_edges(crossings(t, v, 0.0, rising=True), t_start, t_end, f_expected)
    fall = check_edges(crossings(t, v, 0.0, rising=False), t_start, t_end, f_expected)

    idx = np.searchsorted(fall, rise)
    per_period = np.diff(idx)
    if np.any(per_period != 1):
        k = int(np.nonzero(per_period != 1)[0][0])
        raise MeasureError(f"{per_period[k]} falling crossings between rising crossings at "
                           f"{rise[k]:.6g} and {rise[k + 1]:.6g} s")
    high = fall[idx[:-1]] - rise[:-1]
    return float(high.sum() / (rise[-1] - rise[0]))


# SPECTRUM

def _blackman_harris(n):
    k = np.arange(n) / (n - 1)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k) + a[2] * np.cos(4 * np.pi * k)
            - a[3] * np.cos(6 * np.pi * k))


def _resample(t, v, t_start, t_end, dt):
    tu = np.arange(t_start, t_end, dt)
    return tu, np.interp(tu, t, v)


def _project(tu, vu, freqs):
    vu = vu - vu.mean()
    w = _blackman_harris(len(tu))
    return np.array([2.0 * abs(np.sum(vu * w * np.exp(-2j * np.pi * f * tu))) / np.sum(w)
                     for f in freqs])


def tone_amplitudes(t, v, freqs, t_start, t_end, dt=None):
    """Amplitudes of the given tones over [t_start, t_end].

    The waveform is resampled uniformly by linear interpolation (step dt, by default a fortieth
    of the highest tone's period), its mean removed, weighted by a 4-term Blackman-Harris
    window and projected on each frequency. The window's sidelobes are below -92 dB, so a
    carrier does not leak into sidebands many window bins away.
    """
    t, (v,) = check_record(t, v)
    check_window(t, t_start, t_end)
    freqs = np.asarray(freqs, float)
    if not np.all(np.isfinite(freqs) & (freqs > 0)):
        raise MeasureError(f"tone frequencies {freqs}")
    if dt is None:
        dt = 1.0 / (40.0 * freqs.max())
    tu, vu = _resample(t, v, t_start, t_end, dt)
    return _project(tu, vu, freqs)


def spur_dbc(t, v, f0, f_ref, t_start, t_end):
    """Larger of the sidebands at f0 +- f_ref relative to the carrier at f0, in dBc.

    The carrier must be there: at least CARRIER_MIN of half the waveform's swing, and the
    waveform must cross its mean at f0 over the whole window (check_edges).
    """
    t, (v,) = check_record(t, v)
    check_window(t, t_start, t_end, "spur window")
    if not (np.isfinite(f0) and np.isfinite(f_ref) and 0 < f_ref < f0):
        raise MeasureError(f"carrier {f0} Hz, reference {f_ref} Hz")
    if (t_end - t_start) * f_ref < SPUR_PERIODS - 1e-6:
        raise MeasureError(f"spur window holds {(t_end - t_start) * f_ref:.1f} reference "
                           f"periods, at least {SPUR_PERIODS} are needed")

    freqs = [f0, f0 - f_ref, f0 + f_ref]
    tu, vu = _resample(t, v, t_start, t_end, 1.0 / (40.0 * max(freqs)))
    try:
        check_edges(crossings(t, v, vu.mean()), t_start, t_end, f0)
    except MeasureError as exc:
        raise MeasureError(f"no carrier at {f0:.6g} Hz: {exc}") from exc
    a = _project(tu, vu, freqs)
    half_swing = 0.5 * np.ptp(vu)
    if a[0] < CARRIER_MIN * half_swing:
        raise MeasureError(f"no carrier at {f0:.6g} Hz: amplitude {a[0]:.3g} against a swing "
                           f"of {2 * half_swing:.3g}")
    return 20.0 * np.log10(max(a[1], a[2]) / a[0])


def _mean_cycle(t, v, t_start, t_end):
    """v's mean cycle over the window, as (phase, value) of FLOOR_BINS phase bins. Each sample
    is placed by its phase within its own period, between rising mid-swing crossings, so the
    loop's slow phase wander does not blur the edges."""
    m = (t >= t_start) & (t <= t_end)
    level = 0.5 * (v[m].min() + v[m].max())
    e = check_edges(crossings(t, v, level), t_start, t_end)
    k = np.searchsorted(e, t[m], side="right") - 1
    inside = (k >= 0) & (k < len(e) - 1)
    k = k[inside]
    phase = (t[m][inside] - e[k]) / (e[k + 1] - e[k])
    bins = np.minimum((phase * FLOOR_BINS).astype(int), FLOOR_BINS - 1)
    count = np.bincount(bins, minlength=FLOOR_BINS)
    total = np.bincount(bins, weights=v[m][inside], minlength=FLOOR_BINS)
    full = count > 0
    centres = (np.arange(FLOOR_BINS) + 0.5) / FLOOR_BINS
    return centres[full], total[full] / count[full]


def spur_floor_dbc(t, v, f0, f_ref, t_start, t_end):
    """The floor of spur_dbc on this record's own time grid, in dBc. The record must pass
    spur_dbc's own checks.

    v's mean cycle, repeated at exactly f0, is sampled at v's time points, resampled and
    projected as v is. It has no sidebands, so what it reads comes from the linear
    interpolation of its edges between uneven time points. One reading scatters by about 10 dB
    either way with the carrier's phase against the grid, so the floor is the power mean of
    both sidebands over FLOOR_PHASES phases. A spur figure less than 12 dB above this floor is
    the method's and not the circuit's.
    """
    spur_dbc(t, v, f0, f_ref, t_start, t_end)
    t, (v,) = check_record(t, v)
    phase, shape = _mean_cycle(t, v, t_start, t_end)
    freqs = [f0, f0 - f_ref, f0 + f_ref]
    power = []
    for k in range(FLOOR_PHASES):
        cycles = np.mod((t - t_start) * f0 + k / FLOOR_PHASES, 1.0)
        clean = np.interp(cycles, phase, shape, period=1.0)
        a = _project(*_resample(t, clean, t_start, t_end, 1.0 / (40.0 * max(freqs))), freqs)
        power += [(a[1] / a[0]) ** 2, (a[2] / a[0]) ** 2]
    return 10.0 * np.log10(np.mean(power))


# SUPPLY AND CONTROL NODES

def _window_samples(t, v, t_start, t_end, what):
    check_window(t, t_start, t_end, what)
    m = (t > t_start) & (t < t_end)
    if m.sum() < 3:
        raise MeasureError(f"only {m.sum()} points inside the {what}")
    tt = np.concatenate([[t_start], t[m], [t_end]])
    return tt, np.interp(tt, t, v)


def mean_power(t, i_supply, vdd, t_start, t_end):
    """Mean power drawn from a supply of voltage vdd over the window, in watts.

    i_supply is the current of the ngspice voltage source, positive into its + node, so a
    source that delivers power reads negative and the power drawn is -vdd * mean(i)."""
    t, (i,) = check_record(t, i_supply)
    tt, ii = _window_samples(t, i, t_start, t_end, "power window")
    return -vdd * np.trapezoid(ii, tt) / (t_end - t_start)


def ripple_pp(t, v, t_start, t_end):
    """Peak-to-peak of v in the window (vtune ripple, node-A swing)."""
    t, (v,) = check_record(t, v)
    _, vv = _window_samples(t, v, t_start, t_end, "ripple window")
    return float(np.ptp(vv))


def in_cycle_swing(t, v, period, t_start, t_end):
    """Largest peak-to-peak excursion of v within any one period of the window (periods
    aligned to t_start), so the node's swing inside a cycle and not its slow drift."""
    t, (v,) = check_record(t, v)
    check_window(t, t_start, t_end, "swing window")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period} s")
    # a window of whole periods can come out a hair short in floating point
    n = int(np.floor((t_end - t_start) / period + 1e-9))
    if n < 1:
        raise MeasureError("window shorter than one period")
    return max(ripple_pp(t, v, t_start + k * period, min(t_start + (k + 1) * period, t_end))
               for k in range(n))
