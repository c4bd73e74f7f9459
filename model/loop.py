import numpy as np

from model.logic import Logic, registers_for_ratio, registers_for_spread
from model.params import load_params
from model.plant import Plant

SSC_TOP, SSC_BOTTOM, SSC_FREQ = 23.9952, 23.8872, 31.5e3


class Record:
    """Per reference cycle: edge time, ring phase (periods), vtune, state, gain state, band."""

    def __init__(self, n):
        self.t = np.zeros(n)
        self.phase = np.zeros(n)
        self.vtune = np.zeros(n)
        self.state = np.empty(n, dtype=object)
        self.g = np.zeros(n, dtype=int)
        self.band = np.zeros(n, dtype=int)
        self.trim = np.zeros(n, dtype=int)
        self.n = 0

    def add(self, t, plant, logic):
        i = self.n
        self.t[i] = t
        self.phase[i] = plant.phase
        self.vtune[i] = plant.vtune
        self.state[i] = logic.state
        self.g[i] = logic.lms.g
        self.band[i] = plant.band
        self.trim[i] = logic.lms.trim
        self.n += 1

    def cut(self):
        for key in ("t", "phase", "vtune", "state", "g", "band", "trim"):
            setattr(self, key, getattr(self, key)[:self.n])
        return self


class Loop:
    """Plant and logic from reset release, run by reference cycles."""

    def __init__(self, params, regs, seed=1, ring_jitter=0.0):
        self.params = load_params(params)
        self.regs = regs
        self.plant = Plant(self.params, seed=seed)
        self.plant.ring_jitter = ring_jitter
        self.logic = Logic(regs, self.plant)
        self.cycles = 0

    def run(self, cycles, control=None):
        """Run `cycles` reference cycles; control(n, loop) is called at each ref edge."""
        record = Record(cycles)
        plant, logic = self.plant, self.logic
        while record.n < cycles:
            kind, t = plant.next_event()
            logic.on_event(kind, t)
            if kind == "ref":
                record.add(t, plant, logic)
                self.cycles += 1
                if control is not None:
                    control(self.cycles, self)
        return record.cut()

    def run_until_locked(self, limit):
        record = self.run_while(lambda: self.logic.state != "locked", limit)
        if self.logic.state != "locked":
            raise RuntimeError(f"no lock within {limit} reference cycles")
        return record

    def run_while(self, condition, limit):
        parts = []
        done = 0
        while condition() and done < limit:
            parts.append(self.run(min(64, limit - done)))
            done += parts[-1].n
        return join(parts)


def join(records):
    out = Record(sum(r.n for r in records))
    for key in ("t", "phase", "vtune", "state", "g", "band", "trim"):
        setattr(out, key, np.concatenate([getattr(r, key) for r in records]) if records
                else getattr(out, key))
    out.n = out.t.size
    return out


def ratio_loop(params, ratio, seed=1, **extra):
    return Loop(params, registers_for_ratio(ratio, **extra), seed=seed)


def spread_loop(params, seed=1, **extra):
    p = load_params(params)
    regs = registers_for_spread(SSC_TOP, SSC_BOTTOM, SSC_FREQ, p.f_ref, **extra)
    return Loop(p, regs, seed=seed)


def phase_step(params, ratio=24.0, step=100e-12, band=None, settle_cycles=1200, after=400,
               seed=1):
    """Reference edges delayed by `step` at once, from lock: e[n] = fb - ref per cycle.

    Returns (ref times, e, time of the first delayed ref edge). band fixes the band (the transistor run's band);
    otherwise the model's own search picks it.
    """
    extra = {} if band is None else {"band_override": int(band)}
    loop = ratio_loop(params, ratio, seed=seed, **extra)
    loop.run_until_locked(4000)
    loop.run(settle_cycles)
    loop.logic.pair_log = []
    at = loop.cycles + 20
    t_step = (at - 1) * loop.plant.period + step      # first delayed ref edge

    def control(n, lp):
        if n == at - 1:
            lp.plant.ref_delay = step

    loop.run(20 + after, control=control)
    log = np.asarray(loop.logic.pair_log)
    # fb - ref of the nearest edges, as the transistor bench pairs them: with fb just ahead
    # of ref the PFD's pair can be a period apart
    period = loop.plant.period
    e = (log[:, 1] + period / 2) % period - period / 2
    return log[:, 0], e, t_step
