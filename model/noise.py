import numpy as np

from model.linear import LinearLoop
from model.measure import MeasureError, integrate_psd

BOLTZMANN = 1.380649e-23
F_LO, F_HI = 10e3, 100e6
SEGMENT = 1024


def interp_log(f, f_points, values):
    """Log-log interpolation of a spectrum given at f_points (values > 0)."""
    return np.exp(np.interp(np.log(f), np.log(f_points), np.log(values)))


def ring_jitter_per_cycle(params, period):
    """rms ring timing noise accumulated over one reference period, from the 1/f^2 region of L.

    L(f) = 10 log(f0^2 c / f^2) gives c = 10^(L/10) f^2 / f0^2 (s), and over a time T the
    timing variance is c T. Taken at the offset where L falls fastest toward 1/f^2 (10 MHz).
    """
    f_pick = 10e6
    l_pick = np.interp(np.log(f_pick), np.log(params.noise_f), params.ring_l_dbc)
    f0 = np.median(params.ring_f)
    c = 10 ** (l_pick / 10) * f_pick ** 2 / f0 ** 2
    return np.sqrt(c * period)


def charge_psd(q, f_ref, f):
    """Two-sided spectrum (C^2/Hz) of a per-cycle charge sequence at frequencies f, imaged.

    Welch average of Hann-windowed segments; the sequence's spectrum repeats every f_ref, so
    each f is folded into 0 .. f_ref/2 before the look-up.
    """
    q = np.asarray(q, dtype=float)
    if q.size < 2 * SEGMENT or not np.all(np.isfinite(q)):
        raise MeasureError("charge_psd: fewer than two segments or a NaN")
    q = q - q.mean()
    win = np.hanning(SEGMENT)
    starts = range(0, q.size - SEGMENT + 1, SEGMENT // 2)
    spec = np.mean([np.abs(np.fft.rfft(q[s:s + SEGMENT] * win)) ** 2 for s in starts], axis=0)
    spec /= f_ref * np.sum(win ** 2)
    grid = np.fft.rfftfreq(SEGMENT, 1.0 / f_ref)
    folded = np.mod(f, f_ref)
    folded = np.where(folded > f_ref / 2, f_ref - folded, folded)
    return np.interp(folded, grid, spec)


def jitter_by_source(params, band, vtune, f0, pump_on_time, residual_charge, points=800):
    """Output timing spectra of each source and their rms over 10 kHz - 100 MHz (s).

    pump_on_time: mean time per reference cycle during which the pump conducts (s);
    residual_charge: per-cycle charge error sequence left by the canceller (C).
    """
    p = params
    if p.noise_f[0] > F_LO or p.noise_f[-1] < F_HI:
        raise MeasureError("jitter_by_source: the noise spectra do not cover 10 kHz - 100 MHz")
    loop = LinearLoop(p, band, vtune, f0)
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), points)
    kelvin = p.temp + 273.15
    to_delay = 1.0 / (2 * np.pi * f0) ** 2

    spectra = {}
    ring_l = np.interp(np.log(f), np.log(p.noise_f), p.ring_l_dbc)
    spectra["ring"] = 2 * 10 ** (ring_l / 10) * to_delay * np.abs(loop.h_ring(f)) ** 2

    duty_pump = pump_on_time * p.f_ref
    pump = interp_log(f, p.noise_f, p.pump_in2) * duty_pump
    spectra["pump"] = pump * np.abs(loop.h_current(f)) ** 2

    duty_cdac = p.cdac_pulse * p.f_ref
    cdac = interp_log(f, p.noise_f, p.cdac_in2) * duty_cdac
    spectra["cdac"] = cdac * np.abs(loop.h_current(f)) ** 2

    spectra["resistor"] = 4 * BOLTZMANN * kelvin * p.r1 * np.abs(loop.h_resistor(f)) ** 2

    sampled = BOLTZMANN * kelvin / (p.c2 + p.c3)
    held = 2 * sampled / p.f_ref * np.sinc(f / p.f_ref) ** 2
    spectra["sampler"] = held * np.abs(loop.h_vtune(f)) ** 2

    current = 2 * p.f_ref ** 2 * charge_psd(residual_charge, p.f_ref, f)
    spectra["quantization"] = current * np.abs(loop.h_current(f)) ** 2

    rms = {name: np.sqrt(integrate_psd(f, s, F_LO, F_HI)) for name, s in spectra.items()}
    rms["total"] = np.sqrt(sum(v ** 2 for v in rms.values()))
    return rms, f, spectra


def charge_jitter(params, band, vtune, f0, charge, points=800):
    """rms output timing (s) over 10 kHz - 100 MHz of a per-cycle charge sequence into node A,
    imaged every f_ref as the quantization charge is."""
    loop = LinearLoop(params, band, vtune, f0)
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), points)
    current = 2 * params.f_ref ** 2 * charge_psd(charge, params.f_ref, f)
    return np.sqrt(integrate_psd(f, current * np.abs(loop.h_current(f)) ** 2, F_LO, F_HI))


def cdac_bow(params, pulses):
    """The part of each pulse's CDAC charge that no straight line in the code carries.

    pulses: (code, gain word) per DAC pulse. The charges from the table are fitted, by least
    squares over the pulses, with an offset and a slope in the code, both scaled by the pulse's
    gain: the loop takes out the offset and the LMS the slope, so the remainder is what the
    DAC's curvature leaves in node A (C per pulse)."""
    pulses = np.asarray(pulses, dtype=float)
    if pulses.ndim != 2 or pulses.shape[1] != 2 or pulses.shape[0] < 16:
        raise MeasureError("cdac_bow: too few pulses")
    code, word = pulses[:, 0], pulses[:, 1]
    scale = np.array([params.gain_factor(w) for w in word])
    scale /= params.gain_factor(params.cdac_table_word)
    q = scale * np.interp(code, params.cdac_codes, params.cdac_table)
    basis = np.column_stack([scale, scale * code])
    if np.linalg.matrix_rank(basis) < 2:
        raise MeasureError("cdac_bow: the pulses use one code only")
    coef, *_ = np.linalg.lstsq(basis, q, rcond=None)
    return q - basis @ coef


def residual_charge(pair_log, sample_log, icp, f0):
    """Per-cycle charge not explained by the loop's own phase error.

    For each sampler pair (ref time, fb - ref, residue r in periods) the charge of the sample
    that follows it, plus Icp (e - r / f0): what is left is the canceller's error, the pump's
    up/dn mismatch on the residue and the in-cycle effects, with the linear loop taken out.
    """
    pairs = np.asarray(pair_log, dtype=float)
    samples = np.asarray(sample_log, dtype=float)
    if pairs.ndim != 2 or samples.ndim != 2 or pairs.shape[0] < 16:
        raise MeasureError("residual_charge: too few pairs or samples")
    later_edge = pairs[:, 0] + np.maximum(pairs[:, 1], 0.0)
    index = np.searchsorted(samples[:, 0], later_edge)
    keep = index < samples.shape[0]
    q = samples[index[keep], 1]
    e = pairs[keep, 1]
    r = pairs[keep, 2]
    return q + icp * (e - r / f0)
