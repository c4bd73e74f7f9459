import sys

import numpy as np

from model import measure
from model.figures import cold_start, rc_sweep, transfer_grid
from model.linear import LinearLoop
from model.logic import registers_for_ratio
from model.loop import Loop
from model.noise import jitter_by_source, residual_charge
from model.params import load_params

LMS_RATIO = 24.1
LMS_CYCLES = 25000            # 200 us from lock
LMS_JITTER = 0.75e-12         # ring timing noise per reference period
SWEEP_CYCLES = 4096
OFFSET_CYCLES = 4000          # the phase offset loop's ramp from lock, before the record
LMS_CASES = {
    "tt": {},
    "ring x0.72": {"ring": 0.72},
    "ring x1.67": {"ring": 1.67},
    "RC x0.8": {"r": 0.8, "c": 0.8},
    "RC x1.2": {"r": 1.2, "c": 1.2},
}


def scaled(params, ring=1.0, r=1.0, c=1.0):
    """The parameters with every ring curve, R1 and the three capacitors scaled."""
    p = load_params(params)
    record = dict(p.record)
    record["ring_f"] = (p.ring_f * ring).tolist()
    record["ring_local"] = [{"band": b, "vtune": v.tolist(), "f": (f * ring).tolist()}
                            for b, v, f in p.ring_local]
    record["r1"] = p.r1 * r
    for key in ("c1", "c2", "c3"):
        record[key] = getattr(p, key) * c
    return load_params(record)


def quantization_jitter(params, word):
    """Quantization jitter (s) at 24.1 with the gain frozen at `word`."""
    loop = Loop(params, registers_for_ratio(LMS_RATIO, g_preset=word << 4, mu=0))
    loop.run_until_locked(4000)
    loop.run(OFFSET_CYCLES)
    loop.logic.pair_log = []
    loop.plant.sample_log = []
    loop.run(SWEEP_CYCLES)
    pairs = np.asarray(loop.logic.pair_log)
    f0 = LMS_RATIO * params.f_ref
    charge = residual_charge(pairs, loop.plant.sample_log, params.cp_gain, f0)
    rms, _, _ = jitter_by_source(params, loop.plant.band, loop.plant.vtune, f0,
                                 np.mean(np.abs(pairs[:, 1])), charge)
    return rms["quantization"]


def best_gain_word(params):
    """Gain word of least quantization jitter: every eighth word, then each word around the best."""
    p = load_params(params)
    jitter = {w: quantization_jitter(p, w) for w in range(4, 64, 8)}
    coarse = min(jitter, key=jitter.get)
    for w in range(max(coarse - 7, 0), min(coarse + 8, 64)):
        if w not in jitter:
            jitter[w] = quantization_jitter(p, w)
    return min(jitter, key=jitter.get), jitter


def lms_loop(params, rail, seed=1, **extra):
    """Fractional lock at 24.1 with the LMS from g_preset = rail, run 200 us from lock."""
    regs = registers_for_ratio(LMS_RATIO, g_preset=rail, **extra)
    loop = Loop(params, regs, seed=seed, ring_jitter=LMS_JITTER)
    loop.run_until_locked(4000)
    record = loop.run(LMS_CYCLES)
    return loop, record


def gated_means(params, word, regressor):
    """Mean fb - ref (ps) of gated cycles, all and after a positive and a negative regressor."""
    regs = registers_for_ratio(LMS_RATIO, g_preset=word << 4, mu=0, lms_regressor=regressor)
    loop = Loop(params, regs, ring_jitter=LMS_JITTER)
    logic = loop.logic
    rows = []
    original = logic._on_pair

    def on_pair():
        small = logic.fb_flags[1]
        if logic.state == "locked" and small:
            x = logic.sgn_previous if regressor == "previous" else logic.summed_previous[1]
            rows.append((logic.plant.error, x))
        original()

    logic._on_pair = on_pair
    loop.run(15000)
    rows = np.array(rows)
    e, sign = rows[:, 0] * 1e12, rows[:, 1]
    return e.mean(), e[sign > 0].mean(), e[sign < 0].mean()


def mean_steps(params, word):
    """Mean steps e x per gated cycle for x from R[n-1] and from R[n-2], gain frozen at `word`."""
    regs = registers_for_ratio(LMS_RATIO, g_preset=word << 4, mu=0)
    loop = Loop(params, regs, ring_jitter=LMS_JITTER)
    logic = loop.logic
    steps = []
    original = logic._on_pair

    def on_pair():
        small = logic.fb_flags[1]
        if logic.state == "locked" and small:
            e = 1 if logic.plant.early else -1
            steps.append((e * logic.summed_previous[0], e * logic.summed_previous[1]))
        original()

    logic._on_pair = on_pair
    loop.run_until_locked(4000)
    loop.run(LMS_CYCLES)
    return np.mean(steps, axis=0), len(steps)


def residue_response(params, word, lags=10):
    """Least-squares ps of gated fb - ref per period of r[n-k], k = 1 .. lags, gain frozen."""
    regs = registers_for_ratio(LMS_RATIO, g_preset=word << 4, mu=0)
    loop = Loop(params, regs, ring_jitter=LMS_JITTER)
    loop.run_until_locked(4000)
    loop.run(1000)
    loop.logic.pair_log = []
    loop.run(LMS_CYCLES)
    log = np.asarray(loop.logic.pair_log)
    t, r = log[:, 1] * 1e12, log[:, 2]
    index = np.nonzero(np.abs(r) < 1 / 64)[0]
    index = index[index > lags]
    columns = [np.ones(index.size), r[index]] + [r[index - k] for k in range(1, lags + 1)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), t[index], rcond=None)
    return coef[2:]


def trajectory(record, loop):
    marks = np.arange(0, record.n, 2500)
    return ([(round((record.t[i] - record.t[0]) * 1e6), int(record.g[i] >> 4), int(record.trim[i]))
             for i in marks]
            + [(round((record.t[-1] - record.t[0]) * 1e6), loop.logic.lms.word, loop.logic.lms.trim)])


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m model.study PARAMS.json")
    p = load_params(argv[1])

    print("# loop forms at the ratio-24 lock point")
    start = cold_start(p, 24.0)
    lin = LinearLoop(p, start["band"], start["vtune"])
    f = transfer_grid(p.f_ref)
    for name, h in (("exact", lin.h_ref_exact(f)), ("continuous", lin.h_ref(f))):
        bw, peak = measure.bandwidth_peaking(f, h)
        print(f"{name}_bw_mhz = {bw / 1e6:.3f}")
        print(f"{name}_peaking_db = {peak:.3f}")

    print("# RC sweep (R1 scale, C scale, bw MHz, peaking dB)")
    for r_scale, c_scale, bw, peak in rc_sweep(p, start["band"], start["vtune"]):
        print(f"rc {r_scale:.2f} {c_scale:.2f} {bw / 1e6:.2f} {peak:.2f}")

    print("# LMS: mean fb - ref (ps) of gated cycles, all / regressor +1 / regressor -1, LMS frozen")
    for regressor in ("previous", "summed"):
        for word in (0, 16, 63):
            means = gated_means(p, word, regressor)
            print(f"gated {regressor} word {word}: " + " ".join(f"{m:.2f}" for m in means))

    print("# LMS: ps of gated fb - ref per period of r[n-k], k = 1 .. 10, LMS frozen")
    for word in (0, 16, 63):
        print(f"response word {word}: " + " ".join(f"{c:.1f}" for c in residue_response(p, word)))

    print("# LMS: mean step per gated cycle, gain frozen, x from R[n-1] / R[n-2]")
    for word in range(12, 19):
        (lag1, lag2), count = mean_steps(p, word)
        print(f"step word {word}: {lag1:+.4f} {lag2:+.4f} over {count}")

    print("# LMS: quantization jitter (ps) by gain word, tt")
    best, jitter = best_gain_word(p)
    print("sweep " + " ".join(f"{w}:{jitter[w] * 1e12:.3f}" for w in sorted(jitter)))
    print(f"best word {best}")

    print("# LMS trajectories from both rails, 200 us from lock (us, gain word, trim)")
    for rail in (0, 1023):
        loop, record = lms_loop(p, rail, lms_regressor="previous", offset_gated=False,
                                offset_window=256, offset_limit=32, trim_bits=5, gear=False,
                                mu=32)
        print(f"planned rule, tt, from {rail >> 4}: {trajectory(record, loop)}")
    for case, scale in LMS_CASES.items():
        q = scaled(p, **scale)
        for rail in (0, 1023):
            loop, record = lms_loop(q, rail)
            print(f"{case} from {rail >> 4}: {trajectory(record, loop)}")

    print("# LMS: gain word after 200 us by seed (from 0, from 63)")
    for case in ("tt", "ring x1.67"):
        q = scaled(p, **LMS_CASES[case])
        for seed in range(1, 5):
            words = [lms_loop(q, rail, seed=seed)[0].logic.lms.word for rail in (0, 1023)]
            print(f"{case} seed {seed}: {words[0]} {words[1]}")


if __name__ == "__main__":
    main(sys.argv)
