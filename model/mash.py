"""MASH 1-1-1 modulator, residue and CDAC requantiser, bit-exact with the RTL."""
import numpy as np

W = 24                      # accumulator width
M = 1 << W                  # accumulator modulus
LFSR_SEED = 0x5AC3E1        # 23-bit seed, same as mash111.LFSR_SEED
LSB = 5 << (W - 6)          # CDAC LSB, 5/64 VCO period, in units of 2^-W period
HALF_OFS = 325 << (W - 7)   # 32.5 LSB: maps the rounding range to w >= 0


def lfsr_bits(n, seed=LFSR_SEED, enabled=True):
    """Dither bits of the first n cycles: bit 0 of a 23-bit Fibonacci LFSR, x^23 + x^18 + 1.

    The state shifts left each cycle, the new bit 0 being bit 22 XOR bit 17. With enabled
    False the dither is off (all zeros), as with mash111.dither_en = 0.
    """
    out = np.zeros(n, dtype=np.int64)
    if not enabled:
        return out
    s = seed & 0x7FFFFF
    for k in range(n):
        out[k] = s & 1
        fb = ((s >> 22) ^ (s >> 17)) & 1
        s = ((s << 1) | fb) & 0x7FFFFF
    return out


def mash111(frac, dither=True, seed=LFSR_SEED):
    """Run the MASH 1-1-1 over an input sequence.

    frac: integer array (or scalar broadcast by a length via np.full) of the 24-bit fractional
    word sampled on each div edge. Returns a dict of int64 arrays indexed by cycle k:
    y (-3..+4), c1, c2, c3, a1, a2, a3 (accumulator states after cycle k) and dith.
    The accumulators are unwrapped cumulative sums, which makes the carries exact:
    c[k] = floor(S[k] / 2^W) - floor(S[k-1] / 2^W).
    """
    frac = np.asarray(frac, dtype=np.int64)
    n = frac.size
    dith = lfsr_bits(n, seed, dither)
    x = frac + dith

    def stage(inp):
        s = np.cumsum(inp)                       # unwrapped accumulator, < 2^63 for n < 2^39
        q = s >> W
        c = np.diff(q, prepend=0)
        return s & (M - 1), c

    a1, c1 = stage(x)
    a2, c2 = stage(a1)
    a3, c3 = stage(a2)

    def delay(v, k):
        return np.concatenate([np.zeros(k, dtype=np.int64), v[:-k]]) if k else v

    y = c1 + c2 - delay(c2, 1) + c3 - 2 * delay(c3, 1) + delay(c3, 2)
    return dict(y=y, c1=c1, c2=c2, c3=c3, a1=a1, a2=a2, a3=a3, dith=dith)


def divider_code(y, n_int):
    """p = n_int + y - 16 clamped to 0..15, and the clamp flag (mash111.p, p_sat)."""
    raw = np.asarray(n_int, dtype=np.int64) + y - 16
    return np.clip(raw, 0, 15), (raw < 0) | (raw > 15)


def residue(a3):
    """r[k] = -(A3[k] - 2 A3[k-1] + A3[k-2]), in units of 2^-W VCO period (|r| < 2^(W+1))."""
    a3 = np.asarray(a3, dtype=np.int64)
    a3_1 = np.concatenate([[0], a3[:-1]])
    a3_2 = np.concatenate([[0, 0], a3[:-2]])
    return -(a3 - 2 * a3_1 + a3_2)


def code_of(w):
    """floor(w / LSB) for 0 <= w < 64 LSB, as the RTL computes it: hi * 205 >> 10, hi = w >> 18."""
    hi = w >> (W - 6)
    return min((hi * 205) >> 10, 63)


TRIM_SHIFT = W - 8          # one bb_trim step: 1/256 VCO period


def requantise_step(r, err, trim=0):
    """One division of the requantiser with the offset loop's trim, as residue.sv computes it:
    v = r + e - trim 2^(W-8); returns (code, new e)."""
    v = r + err - (trim << TRIM_SHIFT)
    c = code_of(v + HALF_OFS)
    return c, v - (c - 32) * LSB


def requantise(r):
    """6-bit offset-binary CDAC code with first-order error feedback.

    v[k] = r[k] + e[k-1]; d[k] = floor((v[k] + 32.5 LSB) / LSB) clamped to 0..63;
    e[k] = v[k] - (d[k] - 32) LSB. Returns (d, e) as int64 arrays (e in 2^-W periods).
    """
    r = np.asarray(r, dtype=np.int64)
    d = np.empty(r.size, dtype=np.int64)
    e = np.empty(r.size, dtype=np.int64)
    err = 0
    for k, rk in enumerate(r.tolist()):
        d[k], err = requantise_step(rk, err)
        e[k] = err
    return d, e


def flags(r):
    """sgn(r) in {-1, 0, +1} and |r| < 1/64 period, as residue.r_sgn and residue.r_small."""
    r = np.asarray(r, dtype=np.int64)
    return np.sign(r), np.abs(r) < (1 << (W - 6))


def run(n_int, frac, dither=True, enable=True):
    """Whole fractional path for one run from reset: dict with y, p, p_sat, dith, r, d, e,
    sgn, small (index k = division cycle). With enable False: integer mode, y = 0, d = 32.
    """
    frac = np.asarray(frac, dtype=np.int64)
    if not enable:
        z = np.zeros(frac.size, dtype=np.int64)
        p, sat = divider_code(z, n_int)
        return dict(y=z, p=p, p_sat=sat, dith=z, r=z, d=z + 32, e=z,
                    sgn=z, small=np.ones(frac.size, dtype=bool))
    m = mash111(frac, dither)
    p, sat = divider_code(m["y"], n_int)
    r = residue(m["a3"])
    d, e = requantise(r)
    sgn, small = flags(r)
    return dict(y=m["y"], p=p, p_sat=sat, dith=m["dith"], r=r, d=d, e=e, sgn=sgn, small=small)


def frac_word(ratio):
    """(n_int, frac) for a mean ratio: frac = round((ratio - n_int) * 2^W)."""
    n_int = int(np.floor(ratio))
    return n_int, int(round((ratio - n_int) * M))


def selftest(n=4096):
    """Checks of the model against its own equations; raises AssertionError on a failure."""
    for hi in range(320):                                   # the RTL's division by 5
        assert (hi * 205) >> 10 == hi // 5
    rng = np.random.default_rng(1)
    frac = rng.integers(0, M, n)
    m = mash111(frac, True)
    assert m["y"].min() >= -3 and m["y"].max() <= 4
    # residue identity: r = running sum of (M y - frac - dith)
    r = residue(m["a3"])
    assert np.array_equal(r, np.cumsum(M * m["y"] - frac - m["dith"]))
    assert np.abs(r).max() < 2 * M
    d, e = requantise(r)
    assert np.all(np.abs((d - 32) * LSB - r) <= LSB)
    assert np.all((e >= -LSB // 2) & (e < LSB // 2))
    # a scalar, register-by-register run of the same MASH
    a1 = a2 = a3 = 0
    c2_1 = c3_1 = c3_2 = 0
    for k in range(200):
        t1 = a1 + int(frac[k]) + int(m["dith"][k])
        a1, c1 = t1 % M, t1 // M
        t2 = a2 + a1
        a2, c2 = t2 % M, t2 // M
        t3 = a3 + a2
        a3, c3 = t3 % M, t3 // M
        yk = c1 + c2 - c2_1 + c3 - 2 * c3_1 + c3_2
        c2_1, c3_2, c3_1 = c2, c3_1, c3
        assert yk == m["y"][k] and a3 == m["a3"][k]
    return True


if __name__ == "__main__":
    selftest()
    print("mash.py selftest passed")
