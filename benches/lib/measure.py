"""Waveform measurements of sabspread's benches.

Every figure a bench prints comes from these functions, applied to waveforms that ngspice wrote
with `wrdata` in that bench's run. Each function raises MeasureError when the waveform cannot
give the figure (too few edges, a window outside the run), so that a bench that cannot measure
exits non-zero instead of printing a number.

Definitions follow the specification, section 2 "Figures":
- frequency: from interpolated crossing times of a differential or single-ended waveform;
- lock error: absolute mean output frequency error over a window, in ppm of the target;
- reference spur: the larger sideband at f0 +- f_ref relative to the carrier, from a window of
  whole reference periods of the output waveform;
- power: mean power drawn from a supply over a window.
"""
import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give the asked figure."""


def read_wrdata(path, ncols=None):
    """Read an ngspice `wrdata` file.

    wrdata writes, for each vector, a pair of columns (scale, value). Returns (t, [v1, v2, ...]).
    A file with no rows, a non-numeric row or an odd column count raises MeasureError.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.size == 0 or data.shape[1] % 2:
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns, expected pairs")
    t = data[:, 0]
    vals = [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]
    if ncols is not None and len(vals) != ncols:
        raise MeasureError(f"{path}: {len(vals)} vectors, expected {ncols}")
    # ngspice may repeat a time point at a breakpoint: keep the last sample of each time.
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], [v[keep] for v in vals]


def read_table(path):
    """Read a `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`: a header
    line of names, then one time column and one column a vector. Returns {name: array}, with
    the time under "time". Repeated time points (breakpoints) keep their last sample."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names for {data.shape[1] if data.size else 0} columns")
    t = data[:, 0]
    keep = np.append(np.diff(t) > 0, True)
    out = {"time": t[keep]}
    for k, n in enumerate(names[1:], start=1):
        out[n] = data[keep, k]
    return out


def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses `level` (rising or falling), linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def mean_frequency(edges, t_start, t_end):
    """Mean frequency of the edges inside [t_start, t_end]: (edges - 1) / (last - first)."""
    e = np.asarray(edges)
    e = e[(e >= t_start) & (e <= t_end)]
    if len(e) < 3:
        raise MeasureError(f"only {len(e)} edges in [{t_start:.4g}, {t_end:.4g}] s")
    return (len(e) - 1) / (e[-1] - e[0])


def lock_ppm(edges, f_target, t_start, t_end):
    """Absolute mean frequency error over the window, in ppm of f_target."""
    f = mean_frequency(edges, t_start, t_end)
    return abs(f / f_target - 1.0) * 1e6


def window_periods(t_end, period, count):
    """Start time of a window of `count` whole periods ending at t_end."""
    return t_end - count * period


def _blackman_harris(n):
    k = np.arange(n) / (n - 1)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k) + a[2] * np.cos(4 * np.pi * k)
            - a[3] * np.cos(6 * np.pi * k))


def tone_amplitudes(t, v, freqs, t_start, t_end, dt=None):
    """Amplitudes of the given tones over [t_start, t_end].

    The waveform is resampled uniformly (linear interpolation, step dt, default a fortieth of the
    highest tone's period), its mean removed, weighted by a 4-term Blackman-Harris window and
    projected on each frequency (a single-bin DFT at the exact frequency). The window's
    sidelobes are below -92 dB, so a carrier next to its sidebands does not leak into them as
    long as the window spans many periods of their spacing.
    """
    if t_start < t[0] or t_end > t[-1] or t_end <= t_start:
        raise MeasureError(f"window [{t_start:.4g}, {t_end:.4g}] s outside the run")
    if dt is None:
        dt = 1.0 / (40.0 * max(freqs))
    tu = np.arange(t_start, t_end, dt)
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    w = _blackman_harris(len(tu))
    out = []
    for f in freqs:
        ph = np.exp(-2j * np.pi * f * tu)
        out.append(2.0 * abs(np.sum(vu * w * ph)) / np.sum(w))
    return np.array(out)


def spur_dbc(t, v, f0, f_ref, t_start, t_end):
    """Larger of the sidebands at f0 +- f_ref relative to the carrier at f0, in dBc."""
    if (t_end - t_start) * f_ref < 40 - 1e-6:
        raise MeasureError(f"spur window holds {(t_end - t_start) * f_ref:.1f} reference "
                           "periods, at least 40 are needed")
    a = tone_amplitudes(t, v, [f0, f0 - f_ref, f0 + f_ref], t_start, t_end)
    if a[0] <= 0:
        raise MeasureError("no carrier")
    return 20.0 * np.log10(max(a[1], a[2]) / a[0])


def mean_power(t, i_supply, vdd, t_start, t_end):
    """Mean power drawn from a supply of voltage vdd over the window, in watts.

    i_supply is the current of the ngspice voltage source (positive into its + node, so a source
    that delivers power reads negative); the power drawn is -vdd * mean(i)."""
    t = np.asarray(t)
    m = (t >= t_start) & (t <= t_end)
    if m.sum() < 3:
        raise MeasureError("too few points in the power window")
    tt, ii = t[m], np.asarray(i_supply)[m]
    return -vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0])


def ripple_pp(t, v, t_start, t_end):
    """Peak-to-peak of v in the window (vtune ripple, node-A swing)."""
    t = np.asarray(t)
    m = (t >= t_start) & (t <= t_end)
    if m.sum() < 3:
        raise MeasureError("too few points in the ripple window")
    return float(np.ptp(np.asarray(v)[m]))


def in_cycle_swing(t, v, period, t_start, t_end):
    """Largest peak-to-peak excursion of v within any one reference period of the window
    (periods aligned to t_start), i.e. the node's swing inside a cycle, not its slow drift."""
    n = int((t_end - t_start) / period)
    if n < 1:
        raise MeasureError("window shorter than one period")
    worst = 0.0
    for k in range(n):
        worst = max(worst, ripple_pp(t, v, t_start + k * period, t_start + (k + 1) * period))
    return worst
