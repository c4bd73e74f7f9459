import copy
import os
import pathlib
import sys
from collections import deque

from cocotb.triggers import Timer

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.params import load_params  # noqa: E402
from model.plant import Plant  # noqa: E402

PARAMS_FILE = ROOT / "tests" / "cases" / "model_params_tt.json"
DIV_LAT = int(os.environ.get("LOGIC_DIV_LAT", "2"))
FRAC_ONE = 1 << 24
OFFSET_PS = 2000                 # simulator time of plant time 0

# REGISTER ADDRESSES
N_INT, FRAC, SSC_EN, SSC_TOP, SSC_BOTTOM, SSC_STEP, MU, G_PRESET, BAND_OVR, STATUS = range(10)


def params_record(**changes):
    """The tt parameter record with some values changed (a case's own plant)."""
    record = dict(load_params(PARAMS_FILE).record)
    record.update(changes)
    return record


def clone(plant):
    """A copy of the plant that can be advanced without touching the original."""
    twin = copy.copy(plant)
    for key, value in vars(plant).items():
        if isinstance(value, list):
            setattr(twin, key, list(value))
        elif isinstance(value, dict):
            setattr(twin, key, dict(value))
    return twin


def modulus_latency(params):
    """Divisions the plant itself adds between set_modulus() after an fb edge and the division
    it sets: 0 when it sets the division that edge starts. The bench shortens its own divider
    pipeline by that, so that a p word shapes the fb edge DIV_LAT edges later."""
    plant = Plant(params, seed=1)
    plant.bias_en = True
    plant.preset = True
    plant.band = 16
    plant.set_modulus(16)
    refs = 0
    while plant.freq() == 0.0 or refs < 2:
        if plant.next_event()[0] == "ref" and plant.freq() > 0.0:
            refs += 1
    plant.div_hold = False
    times = []
    while len(times) < 6:
        kind, t = plant.next_event()
        if kind == "fb":
            times.append(t)
            plant.set_modulus(31 if len(times) == 1 else 16)
    period = 1.0 / plant.freq()
    lengths = [round((b - a) / period) for a, b in zip(times, times[1:])]
    if lengths.count(31) != 1 or set(lengths) - {16, 31}:
        raise RuntimeError(f"plant divisions after one long word: {lengths}")
    return lengths.index(31)


class LoopBench:
    """sabspread_logic around the plant: every ref and fb rising edge comes from
    Plant.next_event(), the logic's pins go to the plant's controls after each edge, the divider
    words go back through set_modulus() and the plant's early goes to the logic."""

    def __init__(self, dut, params, seed=1, latency=0):
        self.dut = dut
        self.params = load_params(params)
        self.plant = Plant(self.params, seed=seed)
        self.depth = DIV_LAT - 1 - latency
        if self.depth < 0:
            raise RuntimeError(f"plant modulus latency {latency} exceeds DIV_LAT - 1")
        self.now = 0
        self.fall_at = None
        self.writes = deque()
        self.words = deque()
        self.fb_since_release = 0
        self.band_offset = 0
        self.n_ref = 0
        self.out = {}
        self.freq_log = []            # (time, ring frequency) at every ref edge
        self.state_log = []           # (ref cycle, state) on every change of state
        self.gain_log = []            # (ref cycle, gain word) on every change
        self.release_band = []        # band at every loop release
        self.pump_was_on = False
        self.lock_times = []
        self.loss_times = []
        self.fb_times = []
        self.h = {name: getattr(dut, name) for name in (
            "clk_ref", "clk_div", "rst", "reg_we", "reg_addr", "reg_wdata", "reg_rdata",
            "early", "cap", "bias_en", "preset", "preset_sel", "pump_en", "div_hold", "band", "p",
            "cdac_code", "cdac_gain", "bb_trim", "sel", "locked", "cal_fail")}
        self.state = dut.u_seq.state

    # ---- simulator side ----

    async def _until(self, t_ps):
        step = max(int(t_ps) - self.now, 1)
        await Timer(step, unit="ps")
        self.now += step

    async def reset(self):
        h = self.h
        h["rst"].value = 1
        h["clk_ref"].value = 0
        h["clk_div"].value = 0
        h["reg_we"].value = 0
        h["reg_addr"].value = 0
        h["reg_wdata"].value = 0
        h["early"].value = 0
        h["cap"].value = self.plant.cap
        await self._until(OFFSET_PS // 2)
        h["rst"].value = 0
        await self._until(OFFSET_PS - 100)
        self._read_rise()
        self._apply()

    def write(self, addr, value):
        """Queue a register write; one is made on each reference edge from the first on."""
        self.writes.append((addr, value))

    def _read(self, name):
        return int(self.h[name].value)

    def _read_rise(self):
        o = self.out
        for name in ("bias_en", "preset", "preset_sel", "pump_en", "div_hold", "band",
                     "cdac_gain", "locked", "cal_fail", "p", "cdac_code", "sel"):
            o[name] = self._read(name)
        o["bb_trim"] = self.h["bb_trim"].value.to_signed()
        o["state"] = int(self.state.value)

    def _apply(self):
        o, plant = self.out, self.plant
        plant.bias_en = bool(o["bias_en"])
        plant.preset = bool(o["preset"])
        plant.preset_sel = o["preset_sel"]
        plant.pump_en = bool(o["pump_en"])
        plant.div_hold = bool(o["div_hold"])
        plant.band = min(o["band"] + self.band_offset, 31)
        plant.cdac_gain = o["cdac_gain"]
        plant.cdac_code = o["cdac_code"]
        if o["div_hold"]:
            self.fb_since_release = 0
        if self.fb_since_release == 0:
            self.words = deque([o["p"]] * self.depth)
            plant.set_modulus(16 + o["p"])

    async def _fall(self):
        h = self.h
        h["early"].value = self.plant.early
        h["cap"].value = self.plant.cap
        await self._until(self.fall_at)
        h["clk_ref"].value = 0
        await self._until(self.now + 1)
        self.out["cdac_code"] = self._read("cdac_code")
        self.plant.cdac_code = self.out["cdac_code"]
        self.fall_at = None

    async def step(self):
        """Advance to the next plant edge and clock the logic with it; returns its kind."""
        if self.fall_at is not None:
            # The plant takes the CDAC code at the first edge of a pair, so a falling reference
            # edge that comes before the plant's next edge must reach the logic first.
            twin = clone(self.plant)
            kind, t = twin.next_event()
            if OFFSET_PS + round(t * 1e12) > self.fall_at:
                await self._fall()
                kind, t = self.plant.next_event()
            else:
                self.plant = twin
        else:
            kind, t = self.plant.next_event()
        h = self.h
        h["early"].value = self.plant.early
        h["cap"].value = self.plant.cap
        await self._until(OFFSET_PS + round(t * 1e12))
        if kind == "ref":
            if self.writes:
                addr, value = self.writes.popleft()
                h["reg_we"].value = 1
                h["reg_addr"].value = addr
                h["reg_wdata"].value = value
            else:
                h["reg_we"].value = 0
                h["reg_addr"].value = STATUS
            await self._until(self.now + 1)
            h["clk_ref"].value = 1
            await self._until(self.now + 1)
            self._read_rise()
            self._apply()
            self.fall_at = self.now - 2 + round(0.5e12 / self.params.f_ref)
            self._log(t)
        else:
            h["clk_div"].value = 1
            await self._until(self.now + 1)
            h["clk_div"].value = 0
            p = self._read("p")
            self.out["p"] = p
            self.fb_since_release += 1
            self.fb_times.append(t)
            self.words.append(p)
            self.plant.set_modulus(16 + self.words.popleft())
        return kind

    def _log(self, t):
        o = self.out
        self.n_ref += 1
        self.freq_log.append((t, self.plant.freq()))
        if not self.state_log or self.state_log[-1][1] != o["state"]:
            self.state_log.append((self.n_ref, o["state"]))
        # the pins follow the state by a cycle, so the release is where pump_en rises
        if o["pump_en"] and not self.pump_was_on:
            self.release_band.append(o["band"])
        self.pump_was_on = bool(o["pump_en"])
        if not self.gain_log or self.gain_log[-1][1] != o["cdac_gain"]:
            self.gain_log.append((self.n_ref, o["cdac_gain"]))
        locked_before = bool(self.lock_times) and (
            not self.loss_times or self.loss_times[-1] < self.lock_times[-1])
        if o["locked"] and not locked_before:
            self.lock_times.append(t)
        elif not o["locked"] and locked_before:
            self.loss_times.append(t)

    async def run(self, cycles, stop=None):
        """Run `cycles` reference edges, or fewer when stop(self) turns true after one."""
        end = self.n_ref + cycles
        while self.n_ref < end:
            if await self.step() == "ref" and stop is not None and stop(self):
                return True
        return False

    # ---- figures ----

    def target(self, ratio):
        return ratio * self.params.f_ref

    def mean_freq(self, t_from, t_to):
        values = [f for t, f in self.freq_log if t_from <= t <= t_to]
        if not values:
            raise RuntimeError("no frequency sample in the window")
        return sum(values) / len(values)
