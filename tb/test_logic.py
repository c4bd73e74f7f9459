import os

import cocotb

import loop_driver as ld

LOCK_LIMIT = 5e-6                # cold start, release of reset to lock declared
PPM_LIMIT = 100.0
GAIN_TOLERANCE = 2               # gain words from the ideal after calibration


class Checks:
    """One line a check in $LOGIC_CHECKS; a failed check does not stop the case."""

    def __init__(self, case):
        self.case = case
        self.lines = []

    def check(self, name, ok, detail=""):
        self.lines.append(f"CHECK {self.case} {name} {'PASS' if ok else 'FAIL'} {detail}".rstrip())
        return ok

    def close(self, dut):
        with open(os.environ["LOGIC_CHECKS"], "a") as fh:
            for line in self.lines:
                fh.write(line + "\n")
        for line in self.lines:
            dut._log.info(line)


_latency = {}


def plant_latency(params):
    key = id(params)
    if key not in _latency:
        _latency[key] = ld.modulus_latency(params)
    return _latency[key]


async def start(dut, record, writes):
    latency = plant_latency(ld.PARAMS_FILE)
    bench = ld.LoopBench(dut, record, latency=latency)
    await bench.reset()
    for addr, value in writes:
        bench.write(addr, value)
    return bench


def ratio_writes(ratio):
    n_int = int(ratio)
    frac = int(round((ratio - n_int) * ld.FRAC_ONE))
    return [(ld.N_INT, n_int), (ld.FRAC, frac)], n_int + frac / ld.FRAC_ONE


def band_reaches(params, band, target):
    """The target lies inside the band's span over the control window."""
    f_lo = params.band_freq(band, params.v_hi)
    f_hi = params.band_freq(band, params.v_lo)
    return f_lo <= target <= f_hi, f_lo, f_hi


def model_band(record, ratio=None):
    """Band the Python mirror of the logic (model/logic.py) releases on, around the same plant."""
    from model.loop import ratio_loop, spread_loop
    loop = spread_loop(record) if ratio is None else ratio_loop(record, ratio)
    loop.run_while(lambda: loop.logic.state in ("bias", "search"), 2000)
    return loop.logic.band


def locked_now(bench):
    return bench.out["locked"] == 1


async def cold_start(dut, case, writes, ratio, settle=2e-6, spread=None):
    checks = Checks(case)
    record = ld.params_record()
    mirror = model_band(record, None if spread else ratio)
    bench = await start(dut, record, writes)
    params = bench.params
    target = bench.target(ratio)

    await bench.run(int(LOCK_LIMIT * params.f_ref) + 200, stop=locked_now)
    lock_t = bench.lock_times[0] if bench.lock_times else None
    band = bench.release_band[0] if bench.release_band else None
    checks.check("band_found", band is not None, f"band {band}")
    if band is not None:
        ok, f_lo, f_hi = band_reaches(params, band, target)
        checks.check("band_reach", ok, f"target {target/1e9:.4f} GHz, band {band} spans "
                     f"{f_lo/1e9:.4f}-{f_hi/1e9:.4f} GHz over the window")
        checks.check("band_mirror", band == mirror, f"RTL band {band}, model/logic.py band {mirror}")
    checks.check("lock", lock_t is not None and lock_t <= LOCK_LIMIT,
                 f"lock declared at {lock_t*1e6:.3f} us" if lock_t else "no lock")
    if lock_t is None:
        checks.close(dut)
        return

    if spread:
        top_ratio, bottom_ratio = spread
        # one whole triangle after lock: the mean ratio and the swing of the ring
        cycles = int(round(params.f_ref / 31.5e3)) + 64
        await bench.run(cycles)
        t_end = bench.freq_log[-1][0]
        window = [f for t, f in bench.freq_log if t > t_end - 1 / 31.5e3]
        mean = sum(window) / len(window)
        ppm = (mean / target - 1) * 1e6
        checks.check("mean_freq", abs(ppm) <= PPM_LIMIT, f"{ppm:+.1f} ppm over one triangle")
        blocks = [sum(window[i:i + 64]) / 64 for i in range(0, len(window) - 63, 64)]
        swing = (max(blocks) - min(blocks)) / target * 1e6
        programmed = (top_ratio - bottom_ratio) / ratio * 1e6
        checks.check("spread_swing", abs(swing / programmed - 1) <= 0.1,
                     f"{swing:.0f} ppm peak to peak in 64-cycle means, programmed "
                     f"{programmed:.0f} ppm")
    else:
        await bench.run(int(settle * params.f_ref))
        t_end = bench.freq_log[-1][0]
        mean = bench.mean_freq(t_end - 1e-6, t_end)
        ppm = (mean / target - 1) * 1e6
        checks.check("freq", abs(ppm) <= PPM_LIMIT, f"{ppm:+.1f} ppm over the last 1 us")
    checks.check("held_lock", not bench.loss_times, f"{len(bench.loss_times)} losses")
    vt = bench.plant.vtune
    checks.check("vtune_window", params.v_lo <= vt <= params.v_hi, f"vtune {vt:.3f} V")
    checks.close(dut)


@cocotb.test()
async def cold_20_0(dut):
    writes, ratio = ratio_writes(20.0)
    await cold_start(dut, "cold_20_0", writes, ratio)


@cocotb.test()
async def cold_24_0(dut):
    writes, ratio = ratio_writes(24.0)
    await cold_start(dut, "cold_24_0", writes, ratio)


@cocotb.test()
async def cold_26_4(dut):
    writes, ratio = ratio_writes(26.4)
    await cold_start(dut, "cold_26_4", writes, ratio)


@cocotb.test()
async def cold_spread(dut):
    # register reset values: 23.9952 -> 23.8872, 31.5 kHz
    top, bottom = 16696685, 14884732
    writes = [(ld.N_INT, 23), (ld.SSC_EN, 1)]
    ratio = 23 + (top + bottom) // 2 / ld.FRAC_ONE
    await cold_start(dut, "cold_spread", writes, ratio,
                     spread=(23 + top / ld.FRAC_ONE, 23 + bottom / ld.FRAC_ONE))


# ---- gain calibration ----

def ideal_gain_word(params, ratio):
    """Gain word whose CDAC LSB carries 5/64 of a ring period of the pump's pulsed charge."""
    period = 1.0 / (ratio * params.f_ref)
    factor = params.cp_gain * period * 5 / 64 / params.cdac_lsb
    if factor <= 1.0:
        return 16 * (factor - params.cdac_gain_lo) / (1.0 - params.cdac_gain_lo)
    return 16 + 47 * (factor - 1.0) / (params.cdac_gain_hi - 1.0)


async def lms_case(dut, case, preset):
    checks = Checks(case)
    # the tt pump mismatch and CDAC zero-code charge, and a sampler offset raised to 6 ps
    record = ld.params_record(sampler_offset=6e-12)
    # the spread at 3.0 GHz (register reset values), the mode the calibration serves
    writes = [(ld.N_INT, 23), (ld.SSC_EN, 1), (ld.G_PRESET, preset)]
    ratio = 23 + (16696685 + 14884732) // 2 / ld.FRAC_ONE
    bench = await start(dut, record, writes)
    params = bench.params
    ideal = ideal_gain_word(params, ratio)

    await bench.run(int(LOCK_LIMIT * params.f_ref) + 200, stop=locked_now)
    if not checks.check("lock", bool(bench.lock_times), "lock declared"):
        checks.close(dut)
        return
    t_lock = bench.lock_times[0]
    start_word = bench.out["cdac_gain"]
    await bench.run(int(200e-6 * params.f_ref))

    inside = None
    for n, word in bench.gain_log:
        if abs(word - ideal) <= GAIN_TOLERANCE:
            inside = inside if inside is not None else n
        else:
            inside = None
    final = bench.out["cdac_gain"]
    detail = (f"word {start_word} at lock, {final} after 200 us, ideal {ideal:.1f}")
    checks.check("converged", inside is not None, detail + (
        f", within {GAIN_TOLERANCE} from {(inside / params.f_ref - t_lock) * 1e6:.1f} us after lock"
        if inside is not None else ", not within tolerance at the end"))
    trim = bench.out["bb_trim"]
    checks.check("trim_inside", -32 < trim < 31, f"bb_trim {trim}")
    checks.check("no_cal_fail", bench.out["cal_fail"] == 0, f"cal_fail {bench.out['cal_fail']}")
    checks.check("held_lock", not bench.loss_times, f"{len(bench.loss_times)} losses")
    checks.close(dut)


@cocotb.test()
async def lms_from_low(dut):
    await lms_case(dut, "lms_from_low", 0)


@cocotb.test()
async def lms_from_high(dut):
    await lms_case(dut, "lms_from_high", 1023)


@cocotb.test()
async def cal_fail(dut):
    """CDAC gain range far too small for the pump: the LMS rails and must say so."""
    checks = Checks("cal_fail")
    record = ld.params_record(cdac_gain_lo=0.95, cdac_gain_hi=1.05)
    record["cdac_lsb"] = record["cdac_lsb"] * 0.4
    record["cdac_table"] = [q * 0.4 for q in record["cdac_table"]]
    writes, ratio = ratio_writes(24.5)
    bench = await start(dut, record, writes)
    params = bench.params
    await bench.run(int(LOCK_LIMIT * params.f_ref) + 200, stop=locked_now)
    if not checks.check("lock", bool(bench.lock_times), "lock declared"):
        checks.close(dut)
        return
    await bench.run(40000, stop=lambda b: b.out["cal_fail"] == 1)
    t_fail = bench.freq_log[-1][0]
    checks.check("cal_fail_set", bench.out["cal_fail"] == 1,
                 f"cal_fail {bench.out['cal_fail']} at {t_fail * 1e6:.1f} us, gain word "
                 f"{bench.out['cdac_gain']}")
    checks.check("gain_railed", bench.out["cdac_gain"] == 63, f"gain word {bench.out['cdac_gain']}")
    if bench.out["cal_fail"] == 1:
        await bench.run(2000)
        checks.check("cal_fail_sticky", bench.out["cal_fail"] == 1, "still set 16 us later")
    checks.close(dut)


# ---- loss and regain of lock ----

@cocotb.test()
async def lock_loss(dut):
    """The ring is pushed six bands slow until the detector lets go, then released."""
    checks = Checks("lock_loss")
    writes, ratio = ratio_writes(24.1)
    bench = await start(dut, ld.params_record(), writes)
    params = bench.params
    target = bench.target(ratio)
    await bench.run(int(LOCK_LIMIT * params.f_ref) + 200, stop=locked_now)
    if not checks.check("lock", bool(bench.lock_times), "first lock"):
        checks.close(dut)
        return
    await bench.run(int(1e-6 * params.f_ref))

    bench.band_offset = 6
    t_push = bench.freq_log[-1][0]
    lost = await bench.run(400, stop=lambda b: not locked_now(b))
    bench.band_offset = 0
    checks.check("loss", lost, f"lock lost {(bench.freq_log[-1][0] - t_push) * 1e9:.0f} ns "
                 "after the push" if lost else "lock held through a six-band push")
    regained = await bench.run(int(LOCK_LIMIT * params.f_ref), stop=locked_now)
    searches = len(bench.release_band)
    checks.check("research", searches >= 2, f"{searches} releases, bands {bench.release_band}")
    t_back = bench.freq_log[-1][0] - bench.loss_times[0] if bench.loss_times else None
    checks.check("regain", regained, f"lock again {t_back * 1e6:.2f} us after the loss"
                 if regained and t_back is not None else "no lock after the loss")
    if regained:
        await bench.run(int(2e-6 * params.f_ref))
        t_end = bench.freq_log[-1][0]
        ppm = (bench.mean_freq(t_end - 1e-6, t_end) / target - 1) * 1e6
        checks.check("freq", abs(ppm) <= PPM_LIMIT, f"{ppm:+.1f} ppm over the last 1 us")
    checks.close(dut)


# ---- retimer edge ----

EDGE_CYCLES = 80                 # past the edge check (37 cycles when the first window agrees)


def model_edge(record, ratio, chain_delay):
    """sel and sel_fail of model/logic.py after its edge check, around the same plant."""
    from model.loop import ratio_loop
    loop = ratio_loop(record, ratio)
    loop.plant.chain_delay = chain_delay
    loop.run_while(lambda: loop.logic.state == "bias", 200)
    return loop.logic.sel, loop.logic.sel_fail


async def edge_case(dut, case, chain_delay, want_sel, want_fail):
    """The divider's delay set in the plant; sel must be chosen before the band search."""
    checks = Checks(case)
    record = ld.params_record()
    writes, ratio = ratio_writes(24.0)
    bench = ld.LoopBench(dut, record, latency=plant_latency(ld.PARAMS_FILE))
    bench.plant.chain_delay = chain_delay
    await bench.reset()
    for addr, value in writes:
        bench.write(addr, value)

    sel_at_search = None
    while bench.n_ref < EDGE_CYCLES:
        await bench.step()
        if sel_at_search is None and bench.out["state"] != 0:
            sel_at_search = bench.out["sel"]
            search_cycle = bench.n_ref
    sel_fail = int(dut.u_seq.sel_fail.value)
    status = int(dut.reg_rdata.value)
    mirror = model_edge(record, ratio, chain_delay)
    checks.check("left_bias", sel_at_search is not None, "the search started" if sel_at_search
                 is not None else f"still in bias after {EDGE_CYCLES} cycles")
    if sel_at_search is not None:
        checks.check("sel", sel_at_search == want_sel and bench.out["sel"] == want_sel,
                     f"sel {sel_at_search} at the search (cycle {search_cycle}), "
                     f"{bench.out['sel']} at cycle {bench.n_ref}, expected {want_sel}")
    checks.check("sel_fail", sel_fail == want_fail, f"sel_fail {sel_fail}, expected {want_fail}")
    checks.check("status", (status >> 21) & 3 == (sel_fail << 1 | bench.out["sel"]),
                 f"status word {status:06x}")
    checks.check("edge_mirror", mirror == (want_sel, bool(want_fail)),
                 f"model/logic.py sel {mirror[0]}, sel_fail {int(mirror[1])}")
    checks.close(dut)


@cocotb.test()
async def edge_fall(dut):
    """The chain's delay at tt: modout rises just after the rising tap edge."""
    from model.plant import CHAIN_DELAY
    await edge_case(dut, "edge_fall", CHAIN_DELAY, 1, 0)


@cocotb.test()
async def edge_rise(dut):
    """modout rises 150 ps after the rising tap edge, past the capture's late clock."""
    await edge_case(dut, "edge_rise", 150e-12, 0, 0)


@cocotb.test()
async def edge_unsettled(dut):
    """modout rises on the capture's own flip, so cap is decided at random every edge."""
    from model.plant import CAPTURE_DELAY
    await edge_case(dut, "edge_unsettled", CAPTURE_DELAY, 1, 1)


# ---- band search over the range ----

@cocotb.test()
async def search_sweep(dut):
    """Nine targets over 2.5-3.3 GHz: the band the RTL releases on against the model's mirror."""
    checks = Checks("search_sweep")
    record = ld.params_record()
    for ratio in (20.0, 20.9, 21.7, 22.6, 23.4, 24.3, 25.1, 26.0, 26.4):
        writes, exact = ratio_writes(ratio)
        bench = await start(dut, record, writes)
        await bench.run(400, stop=lambda b: bool(b.release_band))
        band = bench.release_band[0] if bench.release_band else None
        mirror = model_band(record, exact)
        if band is None:
            checks.check(f"band_{ratio}", False, "no release within 400 cycles")
            continue
        ok, f_lo, f_hi = band_reaches(bench.params, band, bench.target(exact))
        checks.check(f"band_{ratio}", ok and band == mirror,
                     f"band {band} (model/logic.py {mirror}) spans {f_lo/1e9:.4f}-"
                     f"{f_hi/1e9:.4f} GHz, target {bench.target(exact)/1e9:.4f} GHz")
    checks.close(dut)


# ---- acquisition time-out ----

ACQ_FAIL_BIT = 23                # STATUS


def model_acquisition(record, ratio, cycles, **extra):
    """Bands model/logic.py released on, its acq_fail and whether it locked, around the same plant."""
    from model.loop import ratio_loop
    loop = ratio_loop(record, ratio, **extra)
    loop.run_while(lambda: loop.logic.state != "locked" and not loop.logic.acq_fail, cycles)
    return loop.logic.release_bands, loop.logic.acq_fail, loop.logic.state == "locked"


def status_bit(bench, bit):
    return (int(bench.dut.reg_rdata.value) >> bit) & 1


@cocotb.test()
async def retry_override(dut):
    """The override puts the loop on band 0, far too fast for 3.0 GHz: the time-out must search
    and lock."""
    checks = Checks("retry_override")
    record = ld.params_record()
    writes, ratio = ratio_writes(24.0)
    writes.append((ld.BAND_OVR, 0x20 | 0))
    bench = await start(dut, record, writes)
    params = bench.params
    target = bench.target(ratio)
    limit = 4000
    await bench.run(limit, stop=locked_now)
    bands = bench.release_band
    checks.check("override_first", bands[:1] == [0], f"bands released {bands}")
    checks.check("research", len(bands) >= 2, f"{len(bands)} releases")
    if len(bands) >= 2:
        ok, f_lo, f_hi = band_reaches(params, bands[-1], target)
        checks.check("band_reach", ok, f"target {target/1e9:.4f} GHz, band {bands[-1]} spans "
                     f"{f_lo/1e9:.4f}-{f_hi/1e9:.4f} GHz over the window")
    lock_t = bench.lock_times[0] if bench.lock_times else None
    checks.check("lock", lock_t is not None, f"lock declared at {lock_t*1e6:.3f} us"
                 if lock_t else f"no lock within {limit} cycles")
    mirror_bands, mirror_fail, mirror_locked = model_acquisition(
        record, ratio, limit, band_override=0)
    checks.check("acq_mirror", mirror_bands == bands and mirror_locked and not mirror_fail,
                 f"model/logic.py bands {mirror_bands}, locked {int(mirror_locked)}")
    if lock_t is not None:
        await bench.run(int(2e-6 * params.f_ref))
        t_end = bench.freq_log[-1][0]
        ppm = (bench.mean_freq(t_end - 1e-6, t_end) / target - 1) * 1e6
        checks.check("freq", abs(ppm) <= PPM_LIMIT, f"{ppm:+.1f} ppm over the last 1 us")
        checks.check("held_lock", not bench.loss_times, f"{len(bench.loss_times)} losses")
    checks.check("no_acq_fail", status_bit(bench, ACQ_FAIL_BIT) == 0,
                 f"status word {int(dut.reg_rdata.value):06x}")
    checks.close(dut)


@cocotb.test()
async def acq_fail(dut):
    """Every band at half its frequency: no band reaches 3.0 GHz, so after the last search the
    loop must stay in acquisition with acq_fail set."""
    checks = Checks("acq_fail")
    record = ld.params_record()
    record["ring_f"] = [[f * 0.5 for f in row] for row in record["ring_f"]]
    writes, ratio = ratio_writes(24.0)
    bench = await start(dut, record, writes)
    limit = 7000
    failed = await bench.run(limit, stop=lambda b: status_bit(b, ACQ_FAIL_BIT) == 1)
    bands = bench.release_band
    checks.check("acq_fail_set", failed, f"acq_fail after {bench.n_ref} cycles" if failed
                 else f"acq_fail still low after {limit} cycles")
    checks.check("searches", len(bands) == 4, f"{len(bands)} releases, bands {bands}")
    mirror_bands, mirror_fail, _ = model_acquisition(record, ratio, limit)
    checks.check("acq_mirror", mirror_bands == bands and mirror_fail,
                 f"model/logic.py bands {mirror_bands}, acq_fail {int(mirror_fail)}")
    await bench.run(2000)
    checks.check("stays", bench.out["state"] == 2 and len(bench.release_band) == len(bands)
                 and bench.out["band"] == bands[-1] if bands else False,
                 f"state {bench.out['state']}, band {bench.out['band']}, "
                 f"{len(bench.release_band)} releases 16 us later")
    checks.check("acq_fail_sticky", status_bit(bench, ACQ_FAIL_BIT) == 1,
                 f"status word {int(dut.reg_rdata.value):06x}")
    checks.check("not_locked", not bench.lock_times, f"{len(bench.lock_times)} locks")
    checks.close(dut)
