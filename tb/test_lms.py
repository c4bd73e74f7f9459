import os
import random

import cocotb
from cocotb.triggers import Timer

G_MAX = 1023


class Reference:
    """The block's rules, cycle by cycle, with its one- and two-cycle flag alignment."""

    def __init__(self):
        self.g = 256
        self.trim = 0
        self.cal_fail = 0
        self.rail = 0
        self.window = 0
        self.score = 0
        self.small_n = 0
        self.sgn_n = 0
        self.sgn_prev = 0

    def clock(self, load, run, preset, mu, early, small, sgn):
        e = 1 if early else -1
        moved = False
        if load:
            self.g = preset
            self.rail = 0
        elif run and self.small_n:
            g = min(max(self.g + mu * e * self.sgn_prev, 0), G_MAX)
            moved = g != self.g
            self.g = g
            if g in (0, G_MAX):
                if self.rail == 4095:
                    self.cal_fail = 1
                else:
                    self.rail += 1
            else:
                self.rail = 0
        if not run:
            self.window = 0
            self.score = 0
        else:
            score = self.score + e
            if self.window == 255:
                if score > 32:
                    self.trim = max(self.trim - 1, -16)
                elif score < -32:
                    self.trim = min(self.trim + 1, 15)
                self.score = 0
            else:
                self.score = score
            self.window = (self.window + 1) & 255
        self.sgn_prev = self.sgn_n
        self.small_n = small
        self.sgn_n = sgn
        return moved


class Checks:
    def __init__(self):
        self.lines = []

    def check(self, name, ok, detail):
        self.lines.append(f"CHECK lms_gating {name} {'PASS' if ok else 'FAIL'} {detail}")

    def close(self, dut):
        with open(os.environ["LOGIC_CHECKS"], "a") as fh:
            for line in self.lines:
                fh.write(line + "\n")
                dut._log.info(line)


@cocotb.test()
async def lms_gating(dut):
    rng = random.Random(7)
    ref = Reference()
    checks = Checks()
    dut.clk.value = 0
    dut.rst.value = 1
    dut.load.value = 1
    dut.run.value = 0
    dut.g_preset.value = 256
    dut.mu.value = 8
    dut.early.value = 0
    dut.r_small.value = 0
    dut.r_sgn.value = 0
    await Timer(1000, unit="ps")
    dut.rst.value = 0

    counts = {"cycles": 0, "mismatch": 0, "moved_ungated": 0, "moves": 0, "gated": 0}

    async def cycle(load, run, preset, mu, early, small, sgn, phase):
        dut.load.value = load
        dut.run.value = run
        dut.g_preset.value = preset
        dut.mu.value = mu
        dut.early.value = early
        dut.r_small.value = small
        dut.r_sgn.value = sgn
        await Timer(4000, unit="ps")
        gated = ref.small_n
        g_before = int(dut.g.value)
        dut.clk.value = 1
        moved = ref.clock(load, run, preset, mu, early, small, sgn)
        await Timer(4000, unit="ps")
        dut.clk.value = 0
        g = int(dut.g.value)
        counts["cycles"] += 1
        if g != g_before and not load and not (run and gated):
            counts["moved_ungated"] += 1
        if run and not load:
            counts["gated"] += gated
            counts["moves"] += moved
        state = (g, dut.bb_trim.value.to_signed(), int(dut.cal_fail.value))
        if state != (ref.g, ref.trim, ref.cal_fail) or int(dut.gain.value) != ref.g >> 4:
            if counts["mismatch"] < 5:
                dut._log.info(f"{phase}: rtl {state} reference {(ref.g, ref.trim, ref.cal_fail)}")
            counts["mismatch"] += 1

    # preset and hold
    for _ in range(4):
        await cycle(1, 0, 500, 8, 1, 1, 1, "load")
    # running with random flags and decisions, a tenth of the cycles gated
    for _ in range(6000):
        await cycle(0, 1, 500, rng.choice((1, 4, 8, 15)), rng.random() < 0.5,
                    int(rng.random() < 0.1), rng.choice((-1, 0, 1)), "random")
    # flags set but not running: frozen
    for _ in range(300):
        await cycle(0, 0, 500, 8, rng.random() < 0.5, 1, rng.choice((-1, 1)), "frozen")
    # a sampler that always says early: the trim walks down one step a window, to its rail
    trim0 = ref.trim
    for _ in range(256 * 4):
        await cycle(0, 1, 500, 8, 1, 0, 0, "trim")
    trim_steps = trim0 - ref.trim
    # gain pushed onto the top rail on every cycle: cal_fail after 4096 rail updates exactly
    for _ in range(4):
        await cycle(1, 0, 1000, 8, 1, 1, 1, "rail load")
    fail_at = None
    for n in range(4200):
        await cycle(0, 1, 1000, 8, 1, 1, 1, "rail")
        if fail_at is None and int(dut.cal_fail.value):
            fail_at = n
    # a reload does not clear cal_fail
    for _ in range(4):
        await cycle(1, 0, 256, 8, 0, 0, 0, "reload")

    checks.check("reference", counts["mismatch"] == 0,
                 f"{counts['mismatch']} of {counts['cycles']} cycles differ from the rules")
    checks.check("gating", counts["moved_ungated"] == 0,
                 f"gain moved on {counts['moved_ungated']} cycles without a residue flag; "
                 f"{counts['moves']} moves on {counts['gated']} flagged cycles")
    checks.check("trim_walk", trim_steps == 4, f"bb_trim fell {trim_steps} steps in 4 windows "
                 "of early = 1")
    checks.check("cal_fail_count", fail_at is not None and 4095 <= fail_at <= 4098,
                 f"cal_fail rose on rail cycle {fail_at}")
    checks.check("cal_fail_sticky", int(dut.cal_fail.value) == 1, "kept through a reload")
    checks.close(dut)
