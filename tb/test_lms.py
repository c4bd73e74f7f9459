import os
import random

import cocotb
from cocotb.triggers import Timer

G_MAX = 1023


class Reference:
    """The block's rules, cycle by cycle, with its flag alignment (one cycle for the gate, three
    for the summed residue of edge n-2)."""

    SHIFT_MAX = 5

    def __init__(self):
        self.acc = 256 << 2
        self.trim = 0
        self.cal_fail = 0
        self.rail = 0
        self.rail_at_fail = None
        self.window = 0
        self.score = 0
        self.small_n = 0
        self.sum_n = self.sum_1 = self.sum_2 = 0
        self.block_count = 0
        self.block_sum = 0
        self.last_valid = False
        self.last_negative = False
        self.reversed = False
        self.same_seen = False
        self.shift = 0
        self.settled = False
        self.settle_count = 0
        self.trim_mark = 0
        self.held = 0

    @property
    def g(self):
        return self.acc >> 2

    def clock(self, load, run, preset, mu, early, small, rsum):
        window_end = bool(run and self.small_n) and self.window == 3
        trim_before = self.trim
        settled = self.settled or self.held == 1023
        moved = self._clock(load, run, preset, mu, early, small, rsum, settled)

        # trim settling: at most two steps over 16 offset windows
        if not run:
            self.settle_count = 0
            self.trim_mark = trim_before
            self.settled = False
            self.held = 0
        else:
            self.held = min(self.held + 1, 1023)
            if window_end:
                if self.settle_count == 15:
                    if abs(self.trim - self.trim_mark) <= 2:
                        self.settled = True
                    self.trim_mark = self.trim
                self.settle_count = (self.settle_count + 1) & 15
        return moved

    def _clock(self, load, run, preset, mu, early, small, rsum, settled):
        offset_update = bool(run and self.small_n)
        update = offset_update and settled
        negative = self.sum_2 < 0
        up = update and self.sum_2 != 0 and (bool(early) != negative)
        down = update and self.sum_2 != 0 and (bool(early) == negative)
        step = ((mu << 3) & 0x7F) >> self.shift
        acc_next = min(max(self.acc + (step if up else 0) - (step if down else 0), 0), 4095)
        moved = False

        # gain
        if load:
            self.acc = preset << 2
            self.rail = 0
        elif update:
            moved = (acc_next >> 2) != (self.acc >> 2)
            self.acc = acc_next
            if acc_next >> 6 in (0, G_MAX >> 4):
                if self.rail == 1023:
                    if not self.cal_fail:
                        self.rail_at_fail = self.rail + 1
                    self.cal_fail = 1
                else:
                    self.rail += 1
            else:
                self.rail = 0

        # step gear
        block_next = self.block_sum + (1 if up else 0) - (1 if down else 0)
        if load:
            self.block_count = 0
            self.block_sum = 0
            self.shift = 0
        elif update:
            block_end = self.block_count == 31 and block_next != 0
            self.block_sum = 0 if self.block_count == 31 else block_next
            self.block_count = (self.block_count + 1) & 31
            if block_end:
                was_valid, was_negative = self.last_valid, self.last_negative
                self.last_valid = True
                self.last_negative = block_next < 0
                if was_valid and (block_next < 0) != was_negative:
                    was_reversed = self.reversed
                    self.same_seen = False
                    self.reversed = not self.reversed
                    if was_reversed and self.shift != self.SHIFT_MAX:
                        self.shift += 1
                elif self.same_seen and self.shift != 0:
                    self.same_seen = False
                    self.shift -= 1
                else:
                    self.same_seen = True

        # sampler offset loop, gated cycles only
        if not run:
            self.window = 0
            self.score = 0
        elif offset_update:
            score = self.score + (1 if early else -1)
            if self.window == 3:
                self.score = 0
                if score > 2 and self.trim != -32:
                    self.trim -= 1
                elif score < -2 and self.trim != 31:
                    self.trim += 1
            else:
                self.score = score
            self.window = (self.window + 1) & 3

        self.small_n = small
        self.sum_2, self.sum_1, self.sum_n = self.sum_1, self.sum_n, rsum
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
    dut.r_sum.value = 0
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
        dut.r_sum.value = sgn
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
    # a sampler that always says early on gated cycles: the trim walks down one step every four
    # gated decisions (one idle cycle first clears the window)
    await cycle(0, 0, 500, 8, 1, 1, 0, "trim idle")
    trim0 = ref.trim
    for _ in range(4 * 4):
        await cycle(0, 1, 500, 8, 1, 1, 0, "trim")
    trim_steps = trim0 - ref.trim
    # gain pushed onto the top rail on every cycle: cal_fail after 1024 rail updates exactly
    for _ in range(4):
        await cycle(1, 0, 1000, 8, 1, 1, 1, "rail load")
    # early on every cycle also walks the trim down to its rail first: the gain holds until the
    # trim has stood still for 16 windows
    fail_at = None
    first_gain_move = None
    trim_at_rail = None
    g_start = int(dut.g.value)
    for n in range(1800):
        await cycle(0, 1, 1000, 8, 1, 1, 1, "rail")
        if trim_at_rail is None and dut.bb_trim.value.to_signed() == -32:
            trim_at_rail = n
        if first_gain_move is None and int(dut.g.value) != g_start:
            first_gain_move = n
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
                 "of gated early = 1")
    checks.check("order", trim_at_rail is not None and first_gain_move is not None
                 and first_gain_move > trim_at_rail,
                 f"trim at its rail on cycle {trim_at_rail}, first gain move on cycle "
                 f"{first_gain_move}")
    checks.check("cal_fail_count", fail_at is not None and ref.rail_at_fail == 1024,
                 f"cal_fail rose on rail cycle {fail_at}, after {ref.rail_at_fail} rail updates")
    checks.check("cal_fail_sticky", int(dut.cal_fail.value) == 1, "kept through a reload")
    checks.close(dut)
