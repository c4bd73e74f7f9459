import numpy as np

from model.logic import G_MAX, registers_for_ratio
from model.loop import Loop
from model.noise import ring_jitter_per_cycle
from model.params import load_params

RATIO = 24.1
CYCLES = 25000                # 200 us from lock, the calibration time of design review R2
JUDGED = 6250                 # the last 50 us
LSB_PERIODS = 5 / 64          # ring periods of pump charge that one DAC code cancels
SMALL = 1 / 64                # residue gate of the LMS and the offset loop, periods
# The LMS settles a few words below the charge-balance word and wanders by several words over
# the judged 50 us, both with the nominal blocks, so only a word further off than this fails.
WORD_TOLERANCE = 6
# The offset loop balances the sampler's gated decisions. Settled, their median fb - ref lies
# within the LMS's own gate (1/64 period, 5.2 ps at 3.0 GHz) of the sampler's threshold.
OFFSET_TOLERANCE = 5e-12


class CalibrationError(ValueError):
    pass


def ideal_word(params, f0):
    """Gain word, unrounded, at which one code of the table's end-point slope carries
    LSB_PERIODS of a ring period of the pump's mean DC current."""
    p = load_params(params)
    _, slope = p.cdac_end_points()
    target = 0.5 * (p.icp_up + p.icp_dn) * LSB_PERIODS / f0
    factor = target / slope * p.gain_factor(p.cdac_table_word)
    if not (np.isfinite(factor) and factor > 0):
        raise CalibrationError(f"no gain factor from slope {slope:.3g} C and target {target:.3g} C")
    if factor <= 1.0:
        return 16.0 * (factor - p.cdac_gain_lo) / (1.0 - p.cdac_gain_lo)
    return 16.0 + 47.0 * (factor - 1.0) / (p.cdac_gain_hi - 1.0)


def gated_offset(pairs, sampler_offset):
    """Median fb - ref of the gated decisions less the sampler's threshold (s): zero where the
    sampler's decisions on gated cycles balance early against late.

    pairs holds rows of (ref time, fb - ref, residue in periods), as the logic logs them."""
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 3 or not np.all(np.isfinite(pairs)):
        raise CalibrationError("pairs must be finite rows of (time, fb - ref, residue)")
    if not np.isfinite(sampler_offset):
        raise CalibrationError(f"sampler offset {sampler_offset!r}")
    gated = pairs[np.abs(pairs[:, 2]) < SMALL, 1]
    if gated.size < 64:
        raise CalibrationError(f"{gated.size} gated decisions, too few to judge the offset")
    return float(np.median(gated)) - sampler_offset


def judge(words, trims, word_target, offset, cal_fail, trim_settled, trim_bits=6):
    """Convergence of the gain word and of the offset loop over the judged window."""
    words = np.asarray(words)
    trims = np.asarray(trims)
    if words.size == 0 or words.shape != trims.shape:
        raise CalibrationError("words and trims must be one value each per judged cycle")
    if not (np.isfinite(word_target) and np.isfinite(offset)):
        raise CalibrationError("a target is not finite")
    word_max = G_MAX >> 4
    trim_lo, trim_hi = -(1 << (trim_bits - 1)), (1 << (trim_bits - 1)) - 1
    word = float(words.mean())
    trim = float(trims.mean())
    gain_ok = (not cal_fail and words.min() > 0 and words.max() < word_max
               and abs(word - word_target) <= WORD_TOLERANCE)
    trim_ok = (trim_settled and trims.min() > trim_lo and trims.max() < trim_hi
               and abs(offset) <= OFFSET_TOLERANCE)
    return {"word": word, "trim": trim, "gain_converged": bool(gain_ok),
            "trim_converged": bool(trim_ok)}


def calibrate(params, seed=1):
    """The LMS and the offset loop from their presets at RATIO for CYCLES, with the ring's own
    timing noise; the last JUDGED cycles judged against the ideal word and the sampler's
    threshold."""
    p = load_params(params)
    regs = registers_for_ratio(RATIO)
    loop = Loop(p, regs, seed=seed, ring_jitter=ring_jitter_per_cycle(p, 1.0 / p.f_ref))
    try:
        loop.run_until_locked(4000)
    except RuntimeError as exc:
        raise CalibrationError(str(exc)) from None
    loop.run(CYCLES - JUDGED)
    loop.logic.pair_log = []
    record = loop.run(JUDGED)
    if np.any(record.state != "locked"):
        raise CalibrationError("the loop left lock in the judged window")
    words = record.g >> 4
    word_target = ideal_word(p, RATIO * p.f_ref)
    offset = gated_offset(loop.logic.pair_log, p.sampler_offset)
    out = judge(words, record.trim, word_target, offset, loop.logic.lms.cal_fail,
                loop.logic.lms.trim_settled, regs.trim_bits)
    out.update(word_ideal=word_target, offset=offset)
    return out
