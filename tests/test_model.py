"""Tests of the phase-domain model (model/) on the example tt parameters."""
import functools
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import mash  # noqa: E402
from model.figures import bandwidth_at, rc_sweep  # noqa: E402
from model.linear import LinearLoop  # noqa: E402
from model.logic import LockDetector, Modulator, registers_for_ratio, registers_for_spread  # noqa: E402
from model.loop import Loop, ratio_loop  # noqa: E402
from model.noise import jitter_by_source, residual_charge  # noqa: E402
from model.params import ParamsError, load_params  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.study import LMS_CASES, best_gain_word, scaled  # noqa: E402

PARAMS_FILE = ROOT / "tests" / "cases" / "model_params_tt.json"
PARAMS = load_params(PARAMS_FILE)
RECORD = json.loads(PARAMS_FILE.read_text())


# PARAMETERS

def test_example_parameters_load():
    assert PARAMS.ring_f.shape == (32, PARAMS.ring_vtune.size)
    assert PARAMS.band_freq(0, PARAMS.vmid) > PARAMS.band_freq(31, PARAMS.vmid)
    assert PARAMS.kvco(10, PARAMS.vmid) < 0


@pytest.mark.parametrize("garble", ["missing", "nan_text", "string", "short_ring", "descending"])
def test_parameters_refused(tmp_path, garble):
    record = json.loads(json.dumps(RECORD))
    if garble == "missing":
        del record["icp_dn"]
        with pytest.raises(ParamsError):
            load_params(record)
        return
    if garble == "nan_text":
        path = tmp_path / "p.json"
        path.write_text(PARAMS_FILE.read_text().replace('"r1": 4200.0', '"r1": NaN'))
        with pytest.raises(ParamsError):
            load_params(path)
        return
    if garble == "string":
        record["c2"] = "3.2p"
    elif garble == "short_ring":
        record["ring_f"] = record["ring_f"][:31]
    else:
        record["ring_vtune"] = record["ring_vtune"][::-1]
    with pytest.raises(ParamsError):
        load_params(record)


def test_measured_band_subset():
    record = json.loads(json.dumps(RECORD))
    record["ring_bands"] = [16, 10]
    record["ring_f"] = [RECORD["ring_f"][16], RECORD["ring_f"][10]]
    subset = load_params(record)
    assert subset.band_freq(10, 0.3) == PARAMS.band_freq(10, 0.3)
    assert subset.kvco(16, 0.3) == PARAMS.kvco(16, 0.3)
    with pytest.raises(ParamsError):
        subset.band_freq(11, 0.3)


@pytest.mark.parametrize("bands", [[], [10, 10], [32], [True], "10", [10]])
def test_measured_band_subset_refused(bands):
    record = json.loads(json.dumps(RECORD))
    record["ring_bands"] = bands
    record["ring_f"] = [RECORD["ring_f"][10], RECORD["ring_f"][16]]
    with pytest.raises(ParamsError):
        load_params(record)


def with_local(spans):
    record = json.loads(json.dumps(RECORD))
    record["ring_local"] = spans
    return record


def test_local_points_set_the_slope():
    f_mid = PARAMS.band_freq(10, 0.31)
    span = {"band": 10, "vtune": [0.295, 0.325], "f": [f_mid + 0.015 * 1.5e9,
                                                      f_mid - 0.015 * 1.5e9]}
    local = load_params(with_local([span]))
    assert local.kvco(10, 0.31) == pytest.approx(-1.5e9, rel=1e-9)
    assert local.kvco(10, 0.30) == pytest.approx(-1.5e9, rel=1e-9)
    assert local.kvco_chord(10, 0.31) == PARAMS.kvco(10, 0.31)
    assert local.band_freq(10, 0.31) == pytest.approx(f_mid, rel=1e-12)
    assert local.local_span(10, 0.31) == pytest.approx((0.295, 0.325))
    assert local.local_span(10, 0.33) is None
    assert local.local_span(11, 0.31) is None
    # other bands and the window points away from the span keep their curves
    assert local.kvco(11, 0.31) == PARAMS.kvco(11, 0.31)
    assert local.band_freq(10, PARAMS.v_hi) == PARAMS.band_freq(10, PARAMS.v_hi)


@pytest.mark.parametrize("garble", ["band", "descending", "rising", "keys", "nan", "short",
                                    "not_list"])
def test_local_points_refused(garble):
    f_mid = PARAMS.band_freq(10, 0.31)
    span = {"band": 10, "vtune": [0.295, 0.325], "f": [f_mid + 2e7, f_mid - 2e7]}
    if garble == "band":
        span["band"] = 40
    elif garble == "descending":
        span["vtune"] = [0.325, 0.295]
    elif garble == "rising":
        span["f"] = [f_mid - 2e7, f_mid + 2e7]
    elif garble == "keys":
        span["slope"] = -1.5e9
    elif garble == "nan":
        span["f"] = [f_mid, float("nan")]
    elif garble == "short":
        span["vtune"], span["f"] = [0.31], [f_mid]
    spans = span if garble == "not_list" else [span]
    with pytest.raises(ParamsError):
        load_params(with_local(spans))


# Two overlapping spans of equal width around successive lock points, from the model bench at
# ss_cold with wire loads x2: the second round's lock point sits 0.6 mV inside the first span
# and 8.3 mV inside the second.
FIRST_SPAN, SECOND_SPAN = (0.21694, 0.24694), (0.23796, 0.26796)


def overlapping(order=(0, 1)):
    spans = [FIRST_SPAN, SECOND_SPAN]
    return load_params(with_local([
        {"band": 10, "vtune": list(spans[i]), "f": [PARAMS.band_freq(10, v) for v in spans[i]]}
        for i in order]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_local_span_with_most_room(order):
    local = overlapping(order)
    assert local.local_span(10, 0.24632) == pytest.approx(SECOND_SPAN)
    assert local.local_span(10, 0.2200) == pytest.approx(FIRST_SPAN)
    assert local.local_span(10, 0.2400) == pytest.approx(FIRST_SPAN)
    assert local.local_span(10, 0.2500) == pytest.approx(SECOND_SPAN)
    assert local.local_span(10, 0.2700) is None
    assert local.local_span(11, 0.24632) is None


@pytest.mark.parametrize("band, vtune", [(40, 0.25), (-1, 0.25), (10, float("nan")),
                                         (10, float("inf")), (10, "0.25"), (10, None),
                                         (10, True)])
def test_local_span_refused(band, vtune):
    with pytest.raises(ParamsError):
        overlapping().local_span(band, vtune)


def test_missing_parameter_file_refused(tmp_path):
    with pytest.raises(ParamsError):
        load_params(tmp_path / "absent.json")


# PLANT

def test_reference_leading_raises_ring_frequency():
    plant = Plant(PARAMS)
    plant.bias_en = True
    plant.band = 10
    plant.preset = True
    for _ in range(30):
        plant.next_event()
    plant.preset = False
    plant.pump_en = True
    plant.div_hold = False
    plant.set_modulus(31)          # long divisions: fb late, the reference leads
    f_start = None
    for _ in range(40):
        kind, _ = plant.next_event()
        if kind == "fb":
            plant.set_modulus(31)
        if f_start is None and plant.vtune != PARAMS.vmid:
            f_start = plant.freq()
    assert plant.vtune < PARAMS.vmid
    assert plant.freq() > PARAMS.band_freq(10, PARAMS.vmid)


def test_exact_map_matches_time_domain_step():
    loop = ratio_loop(PARAMS, 24.0)
    loop.run_until_locked(3000)
    loop.run(800)
    loop.logic.pair_log = []
    step = 2e-12
    at = loop.cycles + 20

    def control(n, lp):
        if n == at - 1:
            lp.plant.ref_delay = step

    loop.run(160, control=control)
    e = np.array(loop.logic.pair_log)[:, 1]
    e = e - e[:15].mean()
    land = int(np.argmax(np.abs(e) > step / 2))

    lin = LinearLoop(PARAMS, loop.plant.band, loop.plant.vtune)
    a, b = lin.cycle_map()
    x = np.zeros(4)
    model = []
    for n in range(120):
        u = step if n >= 1 else 0.0
        model.append(x[3] - u)
        x = a @ x + b * u
    model = np.array(model[1:])
    measured = e[land:land + model.size]
    assert np.max(np.abs(measured - model)) < 0.03 * step


# LOGIC

def test_modulator_keeps_its_past_when_the_spread_starts():
    regs = registers_for_spread(23.9952, 23.8872, 31.5e3, 125e6)
    mod = Modulator(regs)
    first = [mod.step() for _ in range(500)]
    words = np.full(500, (regs.ssc_top + regs.ssc_bottom) // 2)
    ref = mash.run(regs.n_int, words)
    assert [f[0] for f in first] == ref["y"].tolist()
    mod.start_spread()
    later = [mod.step() for _ in range(5000)]
    again = mash.run(regs.n_int, mod.words[:5500])
    assert [f[0] for f in first + later] == again["y"].tolist()
    assert mod.words[500:5500].min() >= regs.ssc_bottom
    assert mod.words[500:5500].max() <= regs.ssc_top


def test_requantiser_without_trim_gives_mash_codes():
    regs = registers_for_ratio(24.1)
    mod = Modulator(regs)
    codes = [mod.step()[2] for _ in range(3000)]
    assert codes == mash.run(regs.n_int, np.full(3000, regs.frac))["d"].tolist()


@pytest.mark.parametrize("trim", [20, -20, 1])
def test_trim_adds_its_charge_to_the_codes(trim):
    """Over N divisions the codes carry the residue less N trim/256 period, to within the
    feedback's last error (the sum telescopes)."""
    regs = registers_for_ratio(24.1)
    mod = Modulator(regs)
    mod.trim = trim
    n = 4000
    steps = [mod.step() for _ in range(n)]
    codes = np.array([s[2] for s in steps])
    r = np.array([s[1] for s in steps])
    carried = (codes - 32).sum() * 5 / 64
    expected = r.sum() - n * trim / 256
    assert abs(carried - expected) <= 5 / 128 + 1e-9
    assert codes.min() >= 4 and codes.max() <= 60


def test_positive_trim_brings_fb_earlier():
    """A trim of +20 steps sinks a standing charge, so the loop locks with fb about 20/256 of a
    ring period earlier; the offset loop is held still to see the trim alone."""
    medians = []
    for trim in (0, 20):
        regs = registers_for_ratio(24.1, mu=0, offset_window=1 << 30)
        loop = Loop(PARAMS, regs)
        loop.logic.lms.trim = trim
        loop.run_until_locked(4000)
        loop.logic.modulator.trim = trim
        loop.run(1500)
        loop.logic.pair_log = []
        loop.run(1500)
        medians.append(np.median([e for _, e, _ in loop.logic.pair_log]))
    expected = 20 / 256 / (24.1 * PARAMS.f_ref)
    moved = medians[0] - medians[1]
    assert 0.5 * expected < moved < 2.0 * expected


def test_lock_detector_loses_lock_on_a_count_of_two():
    det = LockDetector()
    for _ in range(97):
        det.update(3)
    assert det.locked
    det.update(4)
    assert det.locked
    det.update(5)
    assert not det.locked and det.lost


def expected_band(params, target):
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if params.band_freq(trial, params.vmid) > target:
            code = trial
    band = min(code + 1, 31)
    if params.band_freq(band, params.v_quarter) < target:
        band = max(band - 1, 0)
    return band


@pytest.mark.parametrize("ratio", [20.0, 24.0, 26.4])
def test_band_search_follows_the_curves(ratio):
    loop = ratio_loop(PARAMS, ratio)
    loop.run_until_locked(3000)
    assert loop.plant.band == expected_band(PARAMS, ratio * PARAMS.f_ref)


# REVIEW ANSWERS

def test_r9_dense_target_sweep_locks_inside_the_window():
    margin = 0.01
    misses = []
    for target in np.linspace(2.5e9, 3.3e9, 33):
        loop = ratio_loop(PARAMS, round(target / PARAMS.f_ref, 6))
        loop.run_until_locked(3000)
        loop.run(300)
        v = loop.plant.vtune
        if not PARAMS.v_lo + margin < v < PARAMS.v_hi - margin:
            misses.append((target, loop.plant.band, v))
    assert not misses


def quantization_noise(mode):
    """In-band (below 5 MHz) and total quantization timing noise (s^2) at 24.1, LMS frozen.
    The phase offset loop is held too: with the code forced it could not act, and the
    canceller is compared alone."""
    loop = Loop(PARAMS, registers_for_ratio(24.1, mu=0, offset_window=1 << 30))
    original = loop.logic._step_divider

    def step_divider():
        original()
        if mode == "off":
            loop.plant.cdac_code = 32
        elif mode == "reversed":
            loop.plant.cdac_code = 64 - loop.plant.cdac_code

    loop.logic._step_divider = step_divider
    loop.run_until_locked(4000)
    loop.run(500)
    loop.logic.pair_log = []
    loop.plant.sample_log = []
    loop.run(4096)
    pairs = np.asarray(loop.logic.pair_log)
    f0 = 24.1 * PARAMS.f_ref
    charge = residual_charge(pairs, loop.plant.sample_log, PARAMS.cp_gain, f0)
    _, f, spectra = jitter_by_source(PARAMS, loop.plant.band, loop.plant.vtune, f0,
                                     np.mean(np.abs(pairs[:, 1])), charge)
    q = spectra["quantization"]
    inband = f < 5e6
    return np.trapezoid(q[inband], f[inband]), np.trapezoid(q, f)


def test_r1_canceller_lowers_inband_noise():
    on_in, on_all = quantization_noise("on")
    off_in, off_all = quantization_noise("off")
    rev_in, rev_all = quantization_noise("reversed")
    assert on_in < off_in < rev_in
    assert on_all < 0.1 * off_all < 0.1 * rev_all


CORNER_RC = {"tt": (1.0, 1.0), "ss_hot": (1.2, 1.2), "ss_cold": (0.8, 1.2),
             "ff_cold": (0.8, 0.8), "ff_hot": (1.2, 0.8)}


@pytest.mark.xfail(reason="listed miss: at the example lock point (band 10, 0.307 V) RC x0.8/x0.8 "
                          "(ff_cold) peaks 2.00 dB and R1 x0.8 with C x0.64 to 1.0 peaks 2.0-2.6 dB; "
                          "the zero at R1 C1 sets the peaking (review R13)", strict=False)
def test_r5_r13_rc_sweep_holds_bandwidth_and_peaking():
    results = rc_sweep(PARAMS, 10, 0.307)
    assert len(results) == 25
    bad = [(r, c, bw, pk) for r, c, bw, pk in results if not (2.5e6 <= bw <= 10e6 and pk < 2.0)]
    assert not bad


def test_rc_sweep_moves_the_way_the_zero_predicts():
    results = {(r, c): (bw, pk) for r, c, bw, pk in rc_sweep(PARAMS, 10, 0.307)}
    assert results[(1.44, 1.0)][0] > results[(1.0, 1.0)][0] > results[(0.64, 1.0)][0]
    assert results[(0.64, 1.0)][1] > results[(1.0, 1.0)][1]
    bw, pk = bandwidth_at(PARAMS, 10, 0.307)
    assert (bw, pk) == results[(1.0, 1.0)]


@functools.lru_cache(maxsize=None)
def best_word(case):
    return best_gain_word(scaled(PARAMS, **LMS_CASES[case]))[0]


LMS_WANDER = ("the gain runs only once the phase offset loop has settled, and the word then "
              "wanders two to three words (signoff/pending, lms)")
LMS_MISSES = {
    (0, "RC x0.8"): "listed miss: from the bottom rail with R and C at x0.8 the word ends at 14 "
                    "against 16; " + LMS_WANDER,
    (1023, "RC x0.8"): "listed miss: from the top rail with R and C at x0.8 the word ends at 13 "
                       "against 16; " + LMS_WANDER,
    (1023, "RC x1.2"): "listed miss: from the top rail with R and C at x1.2 the word ends at 16 "
                       "against 13; " + LMS_WANDER,
}


@pytest.mark.parametrize("case, rail", [
    pytest.param(case, rail, marks=[pytest.mark.xfail(reason=LMS_MISSES[(rail, case)],
                                                      strict=False)]
                 if (rail, case) in LMS_MISSES else [])
    for rail in (0, 1023) for case in LMS_CASES])
def test_r2_lms_converges_from_both_rails(case, rail):
    """From either rail, 200 us after lock, the gain word is within one word of the word
    that gives the least quantization jitter, with the example's pump, CDAC and sampler offsets."""
    params = scaled(PARAMS, **LMS_CASES[case])
    regs = registers_for_ratio(24.1, g_preset=rail)
    loop = Loop(params, regs, ring_jitter=0.75e-12)
    loop.run_until_locked(4000)
    loop.run(25000)
    assert not loop.logic.lms.cal_fail
    assert abs(loop.logic.lms.word - best_word(case)) <= 1


def test_loss_of_lock_searches_again_and_relocks():
    loop = ratio_loop(PARAMS, 24.0)
    loop.run_until_locked(3000)
    loop.plant.freq_scale = 0.7
    loop.run_while(lambda: loop.logic.state != "search", 400)
    assert loop.logic.state == "search" and loop.logic.searches == 2
    loop.plant.freq_scale = 1.0
    loop.run_until_locked(3000)
    assert abs(loop.plant.freq() / (24.0 * PARAMS.f_ref) - 1) < 100e-6


def test_race_is_decided_by_count_not_by_the_sampler():
    """fb leading by more than its own pulse reads late at the sampler but is fast by count."""
    loop = ratio_loop(PARAMS, 24.0)
    logic = loop.logic
    period = loop.plant.period
    logic.ref_times = [k * period for k in range(1, 33)]
    for lead, fast in ((2e-9, True), (0.1e-9, True), (-0.1e-9, False), (-2e-9, False)):
        step = (32 * period - lead) / 32
        logic.fb_times = [k * step for k in range(1, 40)]
        assert logic._race() == fast


@pytest.mark.parametrize("error, early", [(-0.1e-9, 1), (-0.5e-9, 0), (-2e-9, 0), (0.1e-9, 0)])
def test_sampler_sees_fb_only_inside_its_pulse(error, early):
    plant = Plant(PARAMS)
    plant.ref_queue = [1e-6]
    plant.fb_queue = [1e-6 + error]
    plant._pair()
    assert plant.early == early


def test_unreachable_override_times_out_searches_and_locks():
    loop = ratio_loop(PARAMS, 24.0, band_override=0)
    loop.run_until_locked(3000)
    assert loop.logic.release_bands == [0, 10] and not loop.logic.acq_fail


def test_no_band_reaching_the_target_ends_in_acq_fail():
    record = dict(RECORD)
    record["ring_f"] = [[f * 0.5 for f in row] for row in RECORD["ring_f"]]
    loop = ratio_loop(record, 24.0)
    loop.run_while(lambda: not loop.logic.acq_fail, 7000)
    assert loop.logic.acq_fail and loop.logic.release_bands == [0] * 4
    loop.run(1000)
    assert loop.logic.state == "lock" and loop.logic.release_bands == [0] * 4


def test_spread_cold_start_locks_inside_five_us():
    from model.loop import spread_loop
    loop = spread_loop(PARAMS)
    loop.run_until_locked(3000)
    assert loop.logic.locked_at < 5e-6
    assert loop.logic.spread_on


def test_plant_refuses_values_outside_its_ports():
    plant = Plant(PARAMS)
    with pytest.raises(ValueError):
        plant.set_modulus(32)
    with pytest.raises(ValueError):
        plant.set_modulus(15)
    plant.bias_en = True
    plant.pump_en = True
    plant.div_hold = False
    plant.cdac_code = 64
    with pytest.raises(ValueError):
        for _ in range(200):
            plant.next_event()


def test_noise_spectra_must_cover_the_band():
    record = json.loads(json.dumps(RECORD))
    keep = [i for i, f in enumerate(record["noise_f"]) if f >= 1e5]
    for key in ("noise_f", "ring_l_dbc", "pump_in2", "cdac_in2"):
        record[key] = [record[key][i] for i in keep]
    narrow = load_params(record)
    with pytest.raises(Exception, match="cover"):
        jitter_by_source(narrow, 10, 0.307, 3.0125e9, 2e-10, np.zeros(4096))


# PUMP: PULSED GAINS, THEIR SPAN AND THE ZERO-OFFSET CHARGE

@pytest.mark.parametrize("up, dn, span, q0", [
    (70e-6, 50e-6, 40e-12, 0.6e-15),       # fb late, inside the span
    (70e-6, 50e-6, 40e-12, -1.2e-15),      # fb early
    (70e-6, 50e-6, 10e-12, 1.5e-15),       # fb late beyond the span: the DC current takes over
])
def test_static_offset_from_the_pump_charge(up, dn, span, q0):
    """At integer lock the net charge of a comparison is zero, which fixes fb - ref."""
    record = json.loads(json.dumps(RECORD))
    record.update(cp_gain_up=up, cp_gain_dn=dn, cp_gain_span=span, cp_q0=q0)
    params = load_params(record)
    loop = ratio_loop(params, 24.0)
    loop.run_until_locked(4000)
    loop.run(1500)
    loop.logic.pair_log = []
    loop.run(200)
    e = np.asarray(loop.logic.pair_log)[:, 1]
    q = q0 + params.cdac_zero * params.gain_factor(loop.plant.cdac_gain)
    if q < 0:
        expected = q / dn
    elif q <= up * span:
        expected = q / up
    else:
        expected = span + (q - up * span) / params.icp_up
    assert np.mean(e) == pytest.approx(expected, abs=0.05e-12)
    assert np.std(e) < 0.05e-12
