import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, *arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: empty input or a NaN")
        out.append(a)
    if len({a.shape for a in out}) > 1:
        raise MeasureError(f"{name}: arrays of unequal length")
    return out


# CLOSED-LOOP TRANSFER

def bandwidth_peaking(f, h):
    """-3 dB frequency (Hz) and peak (dB, >= 0) of |h| against its lowest-frequency value."""
    f, mag = _finite("bandwidth_peaking", f, np.abs(h))
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("bandwidth_peaking: frequencies must be positive and ascending")
    db = 20 * np.log10(mag / mag[0])
    below = np.nonzero(db < -3.0)[0]
    if below.size == 0:
        raise MeasureError("bandwidth_peaking: the transfer never falls 3 dB")
    i = below[0]
    if i == 0:
        raise MeasureError("bandwidth_peaking: the transfer starts below -3 dB")
    x0, x1 = np.log10(f[i - 1]), np.log10(f[i])
    bw = 10 ** (x0 + (x1 - x0) * (-3.0 - db[i - 1]) / (db[i] - db[i - 1]))
    return bw, max(float(db.max()), 0.0)


# JITTER

def integrate_psd(f, psd, f_lo, f_hi):
    """Integral of a one-sided spectrum between f_lo and f_hi, piecewise power law in f."""
    f, psd = _finite("integrate_psd", f, psd)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("integrate_psd: frequencies must be ascending")
    if f[0] > f_lo or f[-1] < f_hi:
        raise MeasureError("integrate_psd: the spectrum does not cover the band")
    if np.any(psd < 0):
        raise MeasureError("integrate_psd: negative spectral density")
    grid = np.unique(np.concatenate([[f_lo, f_hi], f[(f > f_lo) & (f < f_hi)]]))
    logp = np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300)))
    total = 0.0
    for a, b, pa, pb in zip(grid[:-1], grid[1:], logp[:-1], logp[1:]):
        k = (pb - pa) / (np.log(b) - np.log(a))
        if abs(k + 1) < 1e-9:
            total += np.exp(pa) * a * np.log(b / a)
        else:
            total += np.exp(pa) * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return total


def jitter_rms(f, l_dbc, f0, f_lo=10e3, f_hi=100e6):
    """sqrt(2 x integral of L(f)) / (2 pi f0), in seconds."""
    f, l_dbc = _finite("jitter_rms", f, l_dbc)
    if f0 <= 0:
        raise MeasureError("jitter_rms: carrier frequency must be positive")
    return np.sqrt(2 * integrate_psd(f, 10 ** (l_dbc / 10), f_lo, f_hi)) / (2 * np.pi * f0)


# FREQUENCY FROM RING PHASE

def window_frequency(t, phase, window):
    """Mean frequency over every window of `window` samples, with each window's end time."""
    t, phase = _finite("window_frequency", t, phase)
    if t.size <= window or np.any(np.diff(t) <= 0):
        raise MeasureError("window_frequency: record shorter than one window or not ascending")
    return t[window:], (phase[window:] - phase[:-window]) / (t[window:] - t[:-window])


def settle_time(t, phase, target, window=32, ppm=100.0, t0=0.0, hold=None):
    """Time from t0 after which every window mean stays within ppm of target.

    The record must show the settled state for at least `hold` seconds (default 32 windows),
    so a record that ends while settling raises instead of reading as settled.
    """
    ends, freq = window_frequency(t, phase, window)
    if not np.all(np.isfinite(freq)) or target <= 0:
        raise MeasureError("settle_time: no usable frequency")
    bad = np.nonzero(np.abs(freq / target - 1) > ppm * 1e-6)[0]
    if bad.size and bad[-1] + 1 >= ends.size:
        raise MeasureError("settle_time: the record ends outside the band")
    settled = ends[bad[-1] + 1] if bad.size else ends[0]
    if hold is None:
        hold = 32 * window * (t[1] - t[0])
    if t[-1] - settled < hold:
        raise MeasureError("settle_time: the record does not hold the settled state long enough")
    return settled - t0


def spread_deviation(t, phase, f_nominal, window, span):
    """Least and most ppm below f_nominal of the mean frequency over every window in the record.

    The window slides by one sample; `span` is the record length that must be covered (at
    least two whole triangle periods).
    """
    t, phase = _finite("spread_deviation", t, phase)
    if t[-1] - t[0] < span:
        raise MeasureError("spread_deviation: record shorter than the required span")
    ends = t[t >= t[0] + window]
    starts = ends - window
    freq = (np.interp(ends, t, phase) - np.interp(starts, t, phase)) / window
    below = (1 - freq / f_nominal) * 1e6
    return float(below.min()), float(below.max())


def rbw_spectrum(t, phase, f_center, rbw):
    """Power in a resolution bandwidth of the unit carrier exp(j 2 pi phase) against the offset
    from f_center: (offsets in Hz, dB).

    A swept analyser is stood in for by averaged Hann-windowed segments whose noise bandwidth
    equals the RBW (1.5 bins, so 1.5 / RBW long), half overlapped and zero-padded four times.
    Each bin is scaled so that a tone reads its own power.
    """
    t, phase = _finite("rbw_spectrum", t, phase)
    dt = np.diff(t)
    if t.size < 64 or np.ptp(dt) > 1e-6 * dt.mean():
        raise MeasureError("rbw_spectrum: needs uniform times, 64 points or more")
    segment = int(round(1.5 / (rbw * dt.mean())))
    if t.size < 2 * segment:
        raise MeasureError("rbw_spectrum: record shorter than two analyser segments")
    base = np.exp(2j * np.pi * (phase - f_center * t))
    win = np.hanning(segment)
    starts = range(0, t.size - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.fft(base[s:s + segment] * win, 4 * segment)) ** 2
                     for s in starts], axis=0)
    offsets = np.fft.fftfreq(4 * segment, dt.mean())
    order = np.argsort(offsets)
    return offsets[order], 10 * np.log10(power[order] / np.sum(win) ** 2)


def rbw_peak_db(t, phase, f_center, rbw):
    """Highest power in a resolution bandwidth of the unit carrier, in dB (rbw_spectrum)."""
    return float(np.max(rbw_spectrum(t, phase, f_center, rbw)[1]))


def peak_reduction(t, phase_spread, phase_plain, f_center, rbw=100e3, span=None):
    """RBW peak of the unspread carrier minus that of the spread one (dB)."""
    if span is not None and t[-1] - t[0] < span:
        raise MeasureError("peak_reduction: record shorter than the required span")
    plain = rbw_peak_db(t, phase_plain, f_center, rbw)
    spread = rbw_peak_db(t, phase_spread, f_center, rbw)
    return plain - spread


# PHASE STEP

def step_response(t, e, t_step, tol=5e-12):
    """Peak of |e - e_before| after the step and the time until |e - e_final| stays under tol.

    e[n] = fb edge - ref edge of reference cycle n at time t[n]; t_step is the time of the
    first delayed ref edge, whose own e is left out of the peak. e_before is the mean of the
    ten cycles before the step, and e_final equals it.
    """
    t, e = _finite("step_response", t, e)
    half = 0.5 * np.median(np.diff(t))
    before = np.nonzero(t < t_step - half)[0]
    after = np.nonzero(t > t_step + half)[0]
    if before.size < 10 or after.size < 20:
        raise MeasureError("step_response: record does not cover the step")
    if np.ptp(e[-20:]) > tol / 2:
        raise MeasureError("step_response: e still moves at the end of the record")
    e_before = e[before[-10:]].mean()
    # A reference phase step leaves a type-II loop's static phase offset where it was, so the
    # final value is the value before the step. A short record's last cycles can still sit on
    # the slow R1 C1 tail, so they need only lie inside the band around it.
    if abs(e[-10:].mean() - e_before) >= tol:
        raise MeasureError("step_response: e has not come back to its value before the step")
    e_final = e_before
    peak = np.max(np.abs(e[after] - e_before))
    outside = np.nonzero(np.abs(e[after] - e_final) >= tol)[0]
    if outside.size and outside[-1] >= after.size - 10:
        raise MeasureError("step_response: the record ends before e settles")
    settle = (t[after[outside[-1] + 1]] - t_step) if outside.size else t[after[0]] - t_step
    return peak, settle


def tail_asymptote(e, span=64, tol=5e-12):
    """Value that e[n] tends to, from a + b exp(-n / tau) fitted over its last `span` cycles.

    A type-II loop returns from a step on a slow R1 C1 tail that still moves e by a few ps over
    the last 0.5 us of a closed-loop run, so the mean of the last cycles is not yet the final
    value. tau is searched on a grid of 1 to 4 span cycles, a and b by least squares for each.
    A tail whose asymptote lies more than tol from the last value, or whose best tau sits on
    the grid's ends, is refused."""
    e = np.asarray(e, dtype=float)
    if e.size < span or not np.all(np.isfinite(e)):
        raise MeasureError("tail_asymptote: record too short or a NaN")
    y = e[-span:]
    if np.ptp(y) < 0.01 * tol:
        # settled: the fit would be degenerate, and the last value is the nearest to the end
        return float(y[-1])
    n = np.arange(span, dtype=float)
    best = None
    taus = np.geomspace(1.0, 4.0 * span, 400)
    for tau in taus:
        basis = np.column_stack([np.ones(span), np.exp(-n / tau)])
        coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
        res = float(np.sum((basis @ coef - y) ** 2))
        if best is None or res < best[0]:
            best = (res, tau, coef[0])
    _, tau, final = best
    if tau in (taus[0], taus[-1]) or abs(final - y[-1]) > tol:
        raise MeasureError(f"tail_asymptote: no settling tail (tau {tau:.3g} cycles, "
                           f"asymptote {final - y[-1]:.3g} s from the last value)")
    return float(final)


def tail_span(t, window=0.5e-6):
    """Cycles of the last `window` of a record of reference edges at times t, at most half."""
    return min(int(round(window / np.median(np.diff(t)))), len(t) // 2)


def start_step_response(t, e, tol=5e-12, tail=20):
    """Peak and settling of a step that lands on the record's first reference edge.

    The loop starts on its lock point with the reference late, so the record has no cycles
    before the step. A type-II loop comes back to its static offset, so e_before is taken as
    the final value, the asymptote of the record's last 0.5 us (tail_asymptote); the last
    `tail` cycles must lie within tol / 2 of each other. Peak is the largest abs(e - e_final)
    from the second edge on, and settling the time from the first edge until abs(e - e_final)
    stays under tol, which it must then do for at least half as long again and 2 * tail
    cycles."""
    t, e = _finite("start_step_response", t, e)
    if t.size < 3 * tail or np.any(np.diff(t) <= 0):
        raise MeasureError("start_step_response: record too short or times not rising")
    if np.ptp(e[-tail:]) > tol / 2:
        raise MeasureError("start_step_response: e still moves at the end of the record")
    e_final = tail_asymptote(e, span=tail_span(t), tol=tol)
    outside = np.nonzero(np.abs(e - e_final) >= tol)[0]
    if outside.size == 0 or outside[0] != 0:
        raise MeasureError("start_step_response: the first edge is not off the final value")
    # A slow tail can sit still over the last cycles while still far from its end, so the
    # record must hold e inside the band for at least half as long as it took to get there.
    settle = t[min(outside[-1] + 1, t.size - 1)] - t[0]
    if outside[-1] >= t.size - 2 * tail or t[-1] - t[0] < 1.5 * settle:
        raise MeasureError("start_step_response: the record ends before e settles")
    peak = np.max(np.abs(e[1:] - e_final))
    return peak, settle, e_final
