import sys

import numpy as np

from model import logic as logic_module
from model import measure
from model.figures import cold_start, rc_sweep, transfer_grid
from model.linear import LinearLoop
from model.logic import registers_for_ratio
from model.loop import Loop
from model.noise import ring_jitter_per_cycle
from model.params import load_params

LMS_RATIO = 24.1
STUDY_CYCLES = 30000


def gated_means(params, word, regressor):
    """Mean fb - ref of gated cycles after a positive and a negative regressor, LMS frozen."""
    regs = registers_for_ratio(LMS_RATIO, g_preset=word << 4, mu=0)
    loop = Loop(params, regs, ring_jitter=ring_jitter_per_cycle(params, 1 / params.f_ref))
    logic = loop.logic
    rows = []
    original = logic._on_pair

    def on_pair():
        _, small, _ = logic.fb_flags
        if logic.state == "locked" and small:
            if regressor == "previous":
                rows.append((logic.plant.error, logic.sgn_previous))
            else:
                rows.append((logic.plant.error, int(np.sign(logic.residue_sum))))
        original()

    logic._on_pair = on_pair
    loop.run(15000)
    rows = np.array(rows)
    e, sign = rows[:, 0] * 1e12, rows[:, 1]
    return e.mean(), e[sign > 0].mean(), e[sign < 0].mean()


def trajectory(params, rail, **extra):
    regs = registers_for_ratio(LMS_RATIO, g_preset=rail, **extra)
    loop = Loop(params, regs, ring_jitter=ring_jitter_per_cycle(params, 1 / params.f_ref))
    record = loop.run(STUDY_CYCLES)
    marks = np.arange(0, record.n, 5000)
    return [(round(record.t[i] * 1e6), int(record.g[i] >> 4), int(record.trim[i]))
            for i in marks] + [(round(record.t[-1] * 1e6), loop.logic.lms.word, loop.plant.bb_trim)]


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

    print("# LMS: mean fb - ref (ps) of gated cycles, all / regressor +1 / regressor -1")
    for regressor in ("previous", "sum"):
        for word in (0, 16, 63):
            means = gated_means(p, word, regressor)
            print(f"gated {regressor} word {word}: " + " ".join(f"{m:.2f}" for m in means))

    print("# LMS trajectories (us, gain word, trim)")
    proposal = dict(lms_regressor="sum", offset_gated=True, offset_window=16, offset_limit=8)
    for rail in (0, 1023):
        print(f"specified from {rail >> 4}: {trajectory(p, rail)}")
    logic_module.Lms.TRIM_MAX = 31
    for rail in (0, 1023):
        print(f"summed residue, gated offset loop, trim +-32 from {rail >> 4}: "
              f"{trajectory(p, rail, **proposal)}")


if __name__ == "__main__":
    main(sys.argv)
