from dataclasses import dataclass

import numpy as np

from model import mash

FRAC_ONE = 1 << mash.W
G_MAX = 1023
SUMMED_DEAD = 1 << (mash.W - 3)      # |R| below 1/8 period gives no update


@dataclass
class Registers:
    n_int: int = 24
    frac: int = 0
    ssc_en: bool = False
    ssc_top: int = 0
    ssc_bottom: int = 0
    ssc_step: int = 0
    mu: int = 64                     # accumulator LSBs a step: one gain word
    g_preset: int = 256              # gain word 16 (x1) in the top six bits
    band_override: int = -1          # -1: band from the search
    lms_regressor: str = "summed"    # "summed": R[n-2] with its dead zone; "previous": sgn r[n-1]
    offset_gated: bool = True        # phase offset loop sums only the LMS's gated cycles
    offset_window: int = 4           # decisions summed by the phase offset loop
    offset_limit: int = 2            # |sum| above which the trim steps
    trim_bits: int = 6
    gear: bool = True                # step size halved by the block test

    @property
    def fractional(self):
        return self.frac != 0 or self.ssc_en


def registers_for_ratio(ratio, **extra):
    n_int, frac = mash.frac_word(ratio)
    return Registers(n_int=n_int, frac=frac, **extra)


def registers_for_spread(top_ratio, bottom_ratio, f_triangle, f_ref, **extra):
    """Down-spread between two ratios with a common integer part, as a triangle of f_triangle."""
    n_int = int(np.floor(bottom_ratio))
    top = int(round((top_ratio - n_int) * FRAC_ONE))
    bottom = int(round((bottom_ratio - n_int) * FRAC_ONE))
    step = int(round(2 * (top - bottom) * f_triangle / f_ref))
    return Registers(n_int=n_int, frac=(top + bottom) // 2, ssc_en=True, ssc_top=top,
                     ssc_bottom=bottom, ssc_step=step, **extra)


# TRIANGLE

def triangle_words(regs, start, count, index0=0):
    """K for div cycles index0 .. index0 + count - 1 after the spread starts at K = start, down."""
    span = regs.ssc_top - regs.ssc_bottom
    path = (regs.ssc_top - start) + regs.ssc_step * (index0 + np.arange(count, dtype=np.int64))
    fold = path % (2 * span)
    return np.where(fold <= span, regs.ssc_top - fold, regs.ssc_bottom + fold - span)


def parked_word(regs):
    if regs.ssc_en:
        return (regs.ssc_top + regs.ssc_bottom) // 2
    return regs.frac


# MODULATOR

def summed_regressor(r):
    """sgn R[k] where |R[k]| >= 1/8 period, else 0; R[k] = r[0] + ... + r[k] = c3[k] - A2[k] / 2^W.

    R[k] 2^W is A3[k-1] - A3[k] read as a signed W+1-bit difference, which residue.sv has in
    its A3 history.
    """
    summed = np.cumsum(np.asarray(r, dtype=np.int64))
    return np.sign(summed) * (np.abs(summed) >= SUMMED_DEAD)


class Modulator:
    """model/mash.py run on the frac words the divider has seen, extended on demand.

    mash.run starts from reset, so a change of the word source keeps the words already used and
    recomputes the run: the outputs already taken do not change. The requantiser runs here,
    one division at a time, because its input carries the offset loop's trim (`trim`), as in
    residue.sv; with the trim at 0 its codes are mash.run's.
    """

    def __init__(self, regs):
        self.regs = regs
        self.enable = regs.fractional
        self.words = np.zeros(0, dtype=np.int64)
        self.source_start = 0
        self.source = lambda index0, count: np.full(count, parked_word(regs), dtype=np.int64)
        self.out = None
        self.k = 0
        self.trim = 0
        self.error = 0                  # requantiser feedback, 2^-W period

    def start_spread(self):
        regs = self.regs
        start = self.k
        self.words = self.words[:start]
        self.source_start = start
        self.source = lambda index0, count: triangle_words(regs, parked_word(regs), count, index0)
        self.out = None

    def _extend(self, need):
        size = max(need + 1, 2 * self.words.size, 4096)
        have = self.words.size
        fresh = self.source(have - self.source_start, size - have)
        self.words = np.concatenate([self.words, fresh.astype(np.int64)])
        self.out = mash.run(self.regs.n_int, self.words, dither=True, enable=self.enable)
        self.out["summed"] = summed_regressor(self.out["r"])

    def step(self):
        """Next division: (y, r in periods, code, sgn r, |r| < 1/64, summed regressor)."""
        k = self.k
        if self.out is None or k >= self.out["y"].size:
            self._extend(k)
        out = self.out
        self.k += 1
        code = 32
        if self.enable:
            code, self.error = mash.requantise_step(int(out["r"][k]), self.error, self.trim)
        return (int(out["y"][k]), out["r"][k] / mash.M, code, int(out["sgn"][k]),
                bool(out["small"][k]), int(out["summed"][k]))

    def word(self, k):
        return int(self.words[k]) if k < self.words.size else parked_word(self.regs)


# LOCK DETECTOR

class LockDetector:
    WINDOW = 96

    def __init__(self):
        self.reset()

    def reset(self):
        self.count = None
        self.still = 0
        self.locked = False
        self.lock_count = 0
        self.lost = False

    def update(self, count):
        if self.locked:
            if abs(count - self.lock_count) >= 2:
                self.locked = False
                self.lost = True
            return
        self.still = self.still + 1 if count == self.count else 0
        self.count = count
        if self.still >= self.WINDOW:
            self.locked = True
            self.lock_count = count


# LMS AND PHASE OFFSET LOOP

class Lms:
    FRACTION = 2                # accumulator bits below G
    BLOCK = 32                  # gated cycles a gear decision
    SHIFT_MAX = 5
    REVERSALS = 2               # block-sum reversals a halving
    FAIL_UPDATES = 1024
    SETTLE_WINDOWS = 16         # offset windows a settling test
    SETTLE_STEPS = 2            # most trim movement over them for a settled trim
    HOLD_LIMIT = 1024           # running cycles after which the gain runs regardless

    def __init__(self, regs):
        self.regs = regs
        self.acc = regs.g_preset << self.FRACTION
        self.acc_max = ((G_MAX + 1) << self.FRACTION) - 1
        self.trim = 0
        self.trim_max = (1 << (regs.trim_bits - 1)) - 1
        self.shift = 0
        self.block_sum = 0
        self.block_count = 0
        self.last_block = 0
        self.flips = 0
        self.same = 0
        self.rail_updates = 0
        self.cal_fail = False
        self.updates = 0
        self.restart()

    def restart(self):
        """Out of lock: the offset loop's window and the calibration order start afresh."""
        self.window_sum = 0
        self.window_count = 0
        self.trim_settled = False
        self.trim_mark = self.trim
        self.windows = 0
        self.held = 0

    @property
    def g(self):
        return self.acc >> self.FRACTION

    @property
    def word(self):
        return self.g >> 4

    def update(self, early, small, regressor):
        e = 1 if early else -1
        # The gain holds until the trim has settled, HOLD_LIMIT cycles at most: while the trim
        # ramps, a static offset makes early one-sided and the gain would walk toward a rail.
        self.held = min(self.held + 1, self.HOLD_LIMIT)
        if small and (self.trim_settled or self.held == self.HOLD_LIMIT):
            step = e * regressor
            self.acc = min(max(self.acc + (self.regs.mu >> self.shift) * step, 0), self.acc_max)
            self.updates += 1
            self.rail_updates = self.rail_updates + 1 if self.word in (0, G_MAX >> 4) else 0
            if self.rail_updates >= self.FAIL_UPDATES:
                self.cal_fail = True
            if self.regs.gear:
                self._gear(step)

        if self.regs.offset_gated and not small:
            return
        self.window_sum += e
        self.window_count += 1
        if self.window_count == self.regs.offset_window:
            if self.window_sum > self.regs.offset_limit:
                self.trim = max(self.trim - 1, -self.trim_max - 1)
            elif self.window_sum < -self.regs.offset_limit:
                self.trim = min(self.trim + 1, self.trim_max)
            self._settle()
            self.window_sum = 0
            self.window_count = 0

    def _settle(self):
        """The trim has settled once it moved at most SETTLE_STEPS over SETTLE_WINDOWS windows."""
        self.windows += 1
        if self.windows % self.SETTLE_WINDOWS:
            return
        if abs(self.trim - self.trim_mark) <= self.SETTLE_STEPS:
            self.trim_settled = True
        self.trim_mark = self.trim

    def _gear(self, step):
        """Two reversals of the block sum halve the step; two blocks of one sign double it."""
        self.block_sum += step
        self.block_count += 1
        if self.block_count < self.BLOCK:
            return
        sign = int(np.sign(self.block_sum))
        self.block_sum = 0
        self.block_count = 0
        if sign == 0:
            return
        if sign == -self.last_block:
            self.same = 0
            self.flips += 1
            if self.flips == self.REVERSALS:
                self.flips = 0
                self.shift = min(self.shift + 1, self.SHIFT_MAX)
        else:
            self.same += 1
            if self.same >= 2 and self.shift > 0:
                self.same = 0
                self.shift -= 1
        self.last_block = sign


# SEQUENCER AND BAND SEARCH

BIAS_CYCLES = 25
EDGE_FIRST = 4          # edge check: first read of cap, in cycles after the bias
EDGE_LAST = 11          # 8 agreeing reads choose the edge
EDGE_TRIES = 3          # windows after the first before sel_fail
HOLD_CYCLES = 4
COUNT_CYCLES = 32
SPARE_CYCLES = 4
COMPARE_CYCLES = HOLD_CYCLES + COUNT_CYCLES + SPARE_CYCLES
ACQUIRE_CYCLES = 1024   # acquisition before a new search
ACQUIRE_TRIES = 3       # new searches before acq_fail


class Logic:
    """The logic's algorithms, driven by the plant's edges (on_event after each next_event)."""

    def __init__(self, regs, plant):
        self.regs = regs
        self.plant = plant
        self.lms = Lms(regs)
        self.lock = LockDetector()
        self.state = "bias"
        self.cycle = 0                  # ref cycles in the present state
        self.searches = 0
        self.band = 16
        self.compare_log = []
        self.locked_at = None
        self.spread_on = False
        self.pair_log = None            # list of (ref time, fb - ref, residue) when set
        self.sel = 1                    # retimer edge, 1 = falling
        self.sel_fail = False
        self.cap_log = []               # plant.cap at each ref edge
        self.edge_count = 0
        self.edge_tries = 0
        self.edge_first = 0
        self.edge_done = False
        self.acquire_cycles = 0
        self.acquire_tries = 0
        self.acq_fail = False
        self.release_bands = []         # band at every release of the loop

        plant.bias_en = True
        plant.preset = True
        plant.preset_sel = 0
        plant.div_hold = True
        plant.pump_en = False
        plant.cdac_code = 32
        plant.cdac_gain = self.lms.word
        self.modulator = None

    # DIVIDER SIDE

    def _release(self):
        """Divider released on this ref edge: fresh modulator and lengthened first divisions."""
        self.modulator = Modulator(self.regs)
        self.modulator.trim = self.lms.trim
        self.div_index = 0
        self.fb_times = []
        self.fb_dropped = 0
        self.ref_times = []
        self.ref_since = 0
        self.pairs_seen = 0
        self.fb_flags = (0, True, 0.0, 0)
        self.next_flags = (0, True, 0.0, 0)  # first division: no modulator step
        self.sgn_previous = 0
        self.summed_previous = (0, 0)        # regressors of edges n-1 and n-2

    def _step_divider(self):
        plant = self.plant
        self.div_index += 1
        y, r, code, sgn, small, summed = self.modulator.step()
        extra = 1 if self.div_index <= self.regs.n_int - 16 else 0
        plant.set_modulus(self.regs.n_int + y + extra)
        self.next_flags = (sgn, small, r, summed)
        if self.state in ("lock", "locked"):
            plant.cdac_code = code

    def _on_pair(self):
        """One sampler decision, on the latest fb edge: the LMS with that edge's residue flags."""
        sgn, small, r, summed = self.fb_flags
        if self.state == "locked" and self.regs.fractional:
            if self.regs.lms_regressor == "previous":
                regressor = self.sgn_previous
            else:
                regressor = self.summed_previous[1]
            self.lms.update(self.plant.early, small, regressor)
            self.modulator.trim = self.lms.trim
            self.plant.cdac_gain = self.lms.word
        self.sgn_previous = sgn
        self.summed_previous = (summed, self.summed_previous[0])
        if self.pair_log is not None:
            self.pair_log.append((self.plant.pair_ref_time, self.plant.error, r))

    # EVENTS

    def on_event(self, kind, t):
        released = self.modulator is not None
        if kind == "fb" and released:
            self.fb_flags = self.next_flags
            self.fb_times.append(t)
        if kind == "ref" and released:
            self.ref_since += 1
            if self.ref_since <= COUNT_CYCLES:
                self.ref_times.append(t)
        if released and self.plant.pairs != self.pairs_seen:
            self.pairs_seen = self.plant.pairs
            self._on_pair()
        if kind == "fb":
            if released:
                self._step_divider()
            return
        self._on_ref(t)

    def _count(self, t):
        """fb edges minus ref edges since release, as sampled on the ref falling edge before t."""
        t_fall = t - 0.5 * self.plant.period
        fb = self.fb_dropped + np.searchsorted(self.fb_times, t_fall, side="right")
        return int(fb) - (self.ref_since - 1)

    def _on_ref(self, t):
        plant = self.plant
        self.cycle += 1

        if self.state == "bias":
            # cap passes two flops, so the read at this edge is the value of two edges back
            self.cap_log.append(plant.cap)
            if self.cycle >= BIAS_CYCLES:
                if self.edge_done:
                    self._start_search()
                else:
                    plant.div_hold = False
                    self._edge_check(self.cap_log[-3])
        elif self.state == "search":
            self._search_step()
        elif self.state in ("lock", "locked"):
            self.lock.update(self._count(t))
            if self.state == "lock" and self.lock.locked:
                self.state = "locked"
                self.locked_at = t
                self.acquire_tries = 0
                if self.regs.ssc_en:
                    self.modulator.start_spread()
                    self.spread_on = True
            elif self.state == "locked" and self.lock.lost:
                self.lms.restart()
                self._start_search()
            elif self.state == "lock" and self._timed_out():
                return
            if len(self.fb_times) > 4096:
                del self.fb_times[:2048]
                self.fb_dropped += 2048

    def _timed_out(self):
        """Acquisition time-out: a new search, even from the override band, ACQUIRE_TRIES times;
        then acq_fail, and the loop stays on its band. A lock clears the tries, and acq_fail is
        kept until reset."""
        self.acquire_cycles += 1
        if self.acquire_cycles < ACQUIRE_CYCLES - 1:
            return False
        if self.acquire_tries == ACQUIRE_TRIES:
            self.acq_fail = True
            self.acquire_cycles = -1        # seq restarts its count on every time-out
            return False
        self.acquire_tries += 1
        self._start_search(search=True)
        return True

    # RETIMER EDGE

    def _edge_check(self, read):
        """One reference cycle of the edge check: 8 agreeing reads of cap set sel; a window that
        disagrees starts again, and after the last one sel stays 1 and sel_fail is set."""
        count = self.edge_count
        self.edge_count += 1
        if count == EDGE_FIRST:
            self.edge_first = read
        if count > EDGE_FIRST and read != self.edge_first:
            self.edge_count = EDGE_FIRST
            if self.edge_tries == EDGE_TRIES:
                self.sel_fail = True
                self.edge_done = True
            self.edge_tries += 1
        elif count == EDGE_LAST:
            self.sel = self.edge_first
            self.edge_done = True

    # BAND SEARCH

    def _start_search(self, search=False):
        plant = self.plant
        self.searches += 1
        self.state = "search"
        self.spread_on = False
        self.lock.reset()
        self.modulator = None
        plant.preset = True
        plant.pump_en = False
        plant.div_hold = True
        plant.cdac_code = 32
        if self.regs.band_override >= 0 and not search:
            self.band = self.regs.band_override
            self.steps = []
            self._release_loop()
            return
        self.code = 0
        self.steps = [("bit", b) for b in range(4, -1, -1)] + [("quarter", None)]
        self._begin_compare()

    def _begin_compare(self):
        plant = self.plant
        what, bit = self.steps[0]
        if what == "bit":
            self.trial = self.code | (1 << bit)
            plant.preset_sel = 0
        else:
            self.trial = min(self.code + 1, 31)
            plant.preset_sel = 1
        plant.band = self.trial
        plant.div_hold = True
        plant.preset = True
        plant.pump_en = False
        self.compare_cycle = 0
        self.decision = None

    def _race(self):
        """Fast when fb edge 32 came before ref edge 32, decided by count as race.sv does: more
        than 32 fb edges half a period after ref edge 32, or exactly 32 with an even count at
        ref edge 32 itself."""
        t_edge = self.ref_times[COUNT_CYCLES - 1]
        count = np.searchsorted(self.fb_times, t_edge + 0.5 * self.plant.period, side="right")
        at_edge = np.searchsorted(self.fb_times, t_edge, side="left")
        return bool(count > COUNT_CYCLES or (count == COUNT_CYCLES and at_edge % 2 == 0))

    def _search_step(self):
        plant = self.plant
        self.compare_cycle += 1
        c = self.compare_cycle
        if c == HOLD_CYCLES:
            plant.div_hold = False
            self._release()
            return
        if self.modulator is not None and self.ref_since == COUNT_CYCLES + 1:
            self.decision = self._race()
        if c == COMPARE_CYCLES:
            fast = bool(self.decision)
            what, _ = self.steps.pop(0)
            self.compare_log.append((self.trial, plant.preset_sel, fast))
            plant.div_hold = True
            self.modulator = None
            if what == "bit":
                if fast:
                    self.code = self.trial
            else:
                self.band = self.trial if fast else max(self.trial - 1, 0)
            if self.steps:
                self._begin_compare()
            else:
                self._release_loop()

    def _release_loop(self):
        """Preset off, pump on and the divider released with the modulator and CDAC running."""
        plant = self.plant
        plant.band = self.band
        plant.preset_sel = 0
        plant.preset = False
        plant.pump_en = True
        plant.div_hold = False
        plant.cdac_gain = self.lms.word
        self.state = "lock"
        self.acquire_cycles = 0
        self.release_bands.append(self.band)
        self.lock.reset()
        self._release()
