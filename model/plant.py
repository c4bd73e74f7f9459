import math

import numpy as np

from model.params import load_params

INF = math.inf
SAMPLE_DELAY = 50e-12   # samp one-shot after the later pulse ends

# RETIMER CAPTURE (retime_margin at tt)
CHAIN_DELAY = 23.4e-12     # rising tap edge to modout's rising edge
CAPTURE_DELAY = 80e-12     # cap flips where modout rises this long after the rising tap edge
CAPTURE_DELAY_FALL = 90e-12    # and this long after the falling one
CAPTURE_APERTURE = 2e-12   # closer than this to a flip, cap is decided at random


RESET_BAND = 16                  # seq's band out of reset, held while the bias starts

class Plant:
    """The loop's analog blocks, advanced from one ref or fb rising edge to the next.

    Node A carries C2 and R1-C1; pump and CDAC currents flow into it as rectangular pulses.
    After both pulses end, node A shares its charge with the hold cap C3 (vtune), which then
    holds until the next sample. Between events every state moves by its exact solution.
    """

    def __init__(self, params, seed=1):
        self.p = load_params(params)
        p = self.p
        self.rng = np.random.default_rng(seed)
        self.period = 1.0 / p.f_ref

        # CONTROLS
        self.bias_en = False
        self.preset = False
        self.preset_sel = 0
        self.pump_en = False
        self.div_hold = True
        self.band = RESET_BAND
        self.cdac_code = 32
        self.cdac_gain = 16
        self.ref_delay = 0.0       # extra reference delay (s): the phase-step input
        self.freq_scale = 1.0      # ring frequency multiplier: a frequency disturbance
        self.chain_delay = CHAIN_DELAY
        self.ring_jitter = 0.0     # rms ring timing noise added per reference period (s)

        # STATE
        self.t = 0.0
        self.va = 0.0              # node A
        self.v1 = 0.0              # C1 (behind R1)
        self.vtune = 0.0           # hold cap C3
        self.phase = self.rng.random()   # ring phase in periods
        self.ring_on_at = INF
        self.n_ref = 0

        self.div_running = False
        self.div_target = None     # ring edge (phase) that closes the running division
        self.div_base = 0.0
        self.modulus = 16
        self.fb_at = INF           # retimed fb edge pending
        self.fb_count = 0
        self.cap = 0               # the capture flop powers up either way
        self.cap_rng = np.random.default_rng(seed + 1)

        self.up = False
        self.dn = False
        self.up_on_at = self.dn_on_at = INF
        self.up_long = self.dn_long = False   # past the span of the pulsed gain
        self.reset_end = INF
        self.cdac_current = 0.0
        self.cdac_end = INF
        self.sample_at = INF

        self.ref_queue = []
        self.fb_queue = []
        self.early = 0
        self.error = 0.0           # fb - ref of the last pair (s)
        self.pair_ref_time = 0.0
        self.pairs = 0
        self.charge = 0.0          # net charge into node A since the last sample (C)
        self.last_charge = 0.0     # that charge at the last sample
        self.sample_log = None     # list of (time, charge, vtune) per sample when set
        self.cdac_log = None       # list of (code, gain word) per DAC pulse when set

        self._applied = {}
        self._apply_controls()

    # RING

    def freq(self):
        if self.t < self.ring_on_at:
            return 0.0
        return self.freq_scale * self.p.band_freq(self.band, self.vtune)

    # CONTROLS

    def set_modulus(self, m):
        m = int(m)
        if not 16 <= m <= 31:
            raise ValueError(f"modulus {m} outside 16..31")
        self.modulus = m

    def _apply_controls(self):
        p = self.p
        now = {k: getattr(self, k) for k in ("bias_en", "preset", "preset_sel", "pump_en",
                                              "div_hold", "band", "cdac_gain")}
        old = self._applied
        if not 0 <= self.band <= 31:
            raise ValueError(f"band {self.band} outside 0..31")

        if now["bias_en"] and not old.get("bias_en", False):
            self.ring_on_at = self.t + p.bias_settle
        if not now["bias_en"]:
            self.ring_on_at = INF

        if not now["pump_en"]:
            self.up = self.dn = False
            self.reset_end = INF
            self.cdac_end = INF
            self.cdac_current = 0.0

        if now["div_hold"]:
            self.div_running = False
            self.div_target = None
            self.fb_at = INF
            self.fb_queue.clear()
        elif not self.div_running:
            self.div_running = True
            self.div_target = math.floor(self.phase) + p.first_division
            self.fb_queue.clear()
            self.ref_queue.clear()
            self.pairs = 0

        if now["preset"]:
            self.va = self.vtune = self._preset_level()
        self._applied = now

    def _preset_level(self):
        return self.p.v_quarter if self.preset_sel else self.p.vmid

    # CONTINUOUS EVOLUTION

    def _node_current(self):
        # A pump output carries its pulsed charge gain for pfd_reset + cp_gain_span after it
        # turns on and its DC current after that, so that a comparison's charge moves with fb - ref
        # as measured with short pulses, and a wide pulse (a fractional residue) adds the DC
        # current rather than an extrapolated gain.
        p = self.p
        i = 0.0
        if self.up:
            i -= p.icp_up if self.up_long else p.cp_gain_up
        if self.dn:
            i += p.icp_dn if self.dn_long else p.cp_gain_dn
        if self.cdac_end < INF:
            i += self.cdac_current
        return i

    def _advance(self, t_new):
        dt = t_new - self.t
        if dt < 0:
            raise RuntimeError("time ran backwards")
        if dt == 0:
            return
        p = self.p
        self.phase += self.freq() * dt

        if self.preset:
            level = self._preset_level()
            self.v1 = level + (self.v1 - level) * math.exp(-dt / (p.r1 * p.c1))
            self.va = self.vtune = level
        else:
            i = self._node_current()
            self.charge += i * dt
            ctot = p.c1 + p.c2
            tau = p.r1 * p.c1 * p.c2 / ctot
            mean = (p.c2 * self.va + p.c1 * self.v1) / ctot + i * dt / ctot
            decay = math.exp(-dt / tau)
            diff = (self.va - self.v1) * decay + i * tau / p.c2 * (1.0 - decay)
            self.va = mean + p.c1 / ctot * diff
            self.v1 = mean - p.c2 / ctot * diff
            # The pump cannot drive node A past its supplies; a band that cannot reach the
            # target leaves it on a rail instead of stretching the ring curve without end.
            self.va = min(max(self.va, 0.0), p.vdd)
            self.v1 = min(max(self.v1, 0.0), p.vdd)
        self.t = t_new

    def _ring_edge_time(self, target):
        f = self.freq()
        if f <= 0.0:
            return INF
        return self.t + max(target - self.phase, 0.0) / f

    # EDGE HANDLERS

    def _capture(self):
        """cap at a modout edge: 1 (take the falling edge) when modout rises less than
        CAPTURE_DELAY after a rising tap edge or more than CAPTURE_DELAY_FALL after a falling
        one."""
        period = 1.0 / self.freq()
        x = self.chain_delay % period
        flips = (CAPTURE_DELAY, CAPTURE_DELAY_FALL + 0.5 * period)
        if min(abs(x - f) for f in flips) < CAPTURE_APERTURE:
            return int(self.cap_rng.integers(2))
        return 0 if flips[0] <= x < flips[1] else 1

    def _pfd_edge(self, kind):
        if not self.pump_en:
            return
        was_idle = not (self.up or self.dn)
        if self.reset_end < INF:
            return
        if kind == "ref":
            self._turn_on("up")
            if self.dn:
                self.reset_end = self.t + self.p.pfd_reset
        else:
            self._turn_on("dn")
            if self.up:
                self.reset_end = self.t + self.p.pfd_reset
        if was_idle:
            self._start_cdac()
        self.sample_at = INF

    def _start_cdac(self):
        p = self.p
        for name in ("cdac_code", "cdac_gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, np.integer)) and 0 <= value <= 63):
                raise ValueError(f"{name} {value!r} outside 0..63")
        q = p.cdac_charge(self.cdac_code, self.cdac_gain)
        self.cdac_current = q / p.cdac_pulse
        if self.cdac_log is not None:
            self.cdac_log.append((self.cdac_code, self.cdac_gain))
        self.cdac_end = self.t + p.cdac_pulse

    def _pump_switch(self):
        hold = self.p.pfd_reset + self.p.cp_gain_span
        times = [on + hold for on, active, long in ((self.up_on_at, self.up, self.up_long),
                                                     (self.dn_on_at, self.dn, self.dn_long))
                 if active and not long]
        return min(times, default=INF)

    def _turn_on(self, output):
        if not getattr(self, output):
            setattr(self, output, True)
            setattr(self, f"{output}_on_at", self.t)
            setattr(self, f"{output}_long", False)

    def _zero_offset_charge(self):
        """The rest of the measured charge of a comparison at zero offset, cp_q0, which the
        pulsed gains over the reset overlap do not carry (switch charge and feedthrough),
        placed on C2 as the comparison ends."""
        p = self.p
        q = p.cp_q0 - (p.cp_gain_dn - p.cp_gain_up) * p.pfd_reset
        if not self.preset:
            self.va += q / p.c2
            self.charge += q

    def _pulses_over(self):
        if self.up or self.dn:
            return
        end = self.t if self.cdac_end == INF else self.cdac_end
        self.sample_at = end + SAMPLE_DELAY

    def _sample(self):
        p = self.p
        if not self.preset:
            v = (p.c2 * self.va + p.c3 * self.vtune) / (p.c2 + p.c3)
            self.va = self.vtune = v
        if self.ring_jitter > 0 and self.t >= self.ring_on_at:
            self.phase += self.rng.normal() * self.ring_jitter * self.freq()
        self.last_charge = self.charge
        if self.sample_log is not None:
            self.sample_log.append((self.t, self.charge, self.vtune))
        self.charge = 0.0
        self.sample_at = INF

    def _pair(self):
        """A new edge pairs with the latest unpaired edge of the other input, as a PFD does."""
        while self.ref_queue and self.fb_queue:
            t_ref = self.ref_queue.pop(0)
            t_fb = self.fb_queue.pop(0)
            self.error = t_fb - t_ref
            self.pair_ref_time = t_ref
            # The sampler takes the level of fb, a pulse fb_width wide, on the reference edge:
            # fb that leads by more than the pulse reads late, as a lag does. Its threshold is
            # its own, as measured: the drawn sampler has no trim input.
            threshold = self.p.sampler_offset
            self.early = 1 if threshold - self.p.fb_width < self.error < threshold else 0
            self.pairs += 1

    # EVENT LOOP

    def next_event(self):
        """Advance to the next ref or fb rising edge; returns (kind, time)."""
        self._apply_controls()
        while True:
            t_ref = self.n_ref * self.period + self.ref_delay
            t_edge = INF
            if self.div_running and self.div_target is None and self.fb_at == INF:
                self.div_target = self.div_base + self.modulus
            if self.div_running and self.fb_at == INF:
                t_edge = self._ring_edge_time(self.div_target)
            t_ring_on = self.ring_on_at if self.t < self.ring_on_at else INF
            times = (
                (t_ref, "ref"),
                (self.fb_at, "fb"),
                (t_edge, "edge"),
                (self.reset_end, "reset"),
                (self.cdac_end, "cdac"),
                (self.sample_at, "sample"),
                (self._pump_switch(), "pump"),
                (t_ring_on, "ring"),
            )
            t_next, kind = min(times, key=lambda x: x[0])
            self._advance(t_next)

            if kind == "ref":
                self.n_ref += 1
                self.ref_queue = [self.t]
                self._pfd_edge("ref")
                self._pair()
                return "ref", self.t
            if kind == "fb":
                self.fb_at = INF
                self.fb_count += 1
                self.fb_queue = [self.t]
                self._pfd_edge("fb")
                self._pair()
                return "fb", self.t
            if kind == "edge":
                self.phase = self.div_target
                self.div_base = self.div_target
                self.div_target = None
                self.fb_at = self.t + self.p.div_delay
                self.cap = self._capture()
            elif kind == "reset":
                self.up = self.dn = False
                self.reset_end = INF
                self._zero_offset_charge()
                self._pulses_over()
            elif kind == "pump":
                hold = self.p.pfd_reset + self.p.cp_gain_span
                for output in ("up", "dn"):
                    on_at = getattr(self, f"{output}_on_at")
                    if getattr(self, output) and on_at + hold <= self.t:
                        setattr(self, f"{output}_long", True)
            elif kind == "cdac":
                self.cdac_end = INF
                self.cdac_current = 0.0
                self._pulses_over()
            elif kind == "sample":
                self._sample()
