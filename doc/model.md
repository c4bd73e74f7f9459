# Phase-domain model

The model in `model/` is the loop at one corner, built from the parameters that the fit
measures on the transistor blocks (one JSON file a corner, read by `model/params.py`). It has
two halves that meet at the same edges as the silicon does: the plant (`model/plant.py`), which
holds the analog blocks and advances from one reference or fb rising edge to the next, and the
logic (`model/logic.py`), which runs the sequencer, band search, lock detector, triangle, MASH
and LMS on those edges. The logic's cocotb bench drives the same plant edge by edge around the
RTL. Linear figures come from `model/linear.py`, noise from `model/noise.py`, and the rows'
figures from `model/figures.py` (`all_figures(params)`).

## Plant

Between two events every state moves by its exact solution, so there is no time step.

- **Ring.** The frequency is f(band, vtune), linear between the fitted vtune points and
  extended beyond the end points with the end slopes. A band's points are the window's three
  and, where the fit measured them, two points 15 mV either side of a lock point, which take
  the place of any window point inside their span (doc/fit.md). The ring starts `bias_settle` after
  `bias_en`. Its phase is kept in ring periods.
- **Divider.** A division of m ring periods closes on the ring edge m periods after the edge that
  opened it. The fb edge follows that ring edge by `div_delay`. After `div_hold` falls the first
  division is `first_division` periods, counted from the ring edge at or before the release.
  The modulus set after an fb event belongs to the division that edge opens.
- **PFD and pump.** A tri-state PFD: the first edge of a pair turns on `up` (ref) or `dn` (fb),
  the second turns on the other, and both reset `pfd_reset` later. `up` sinks current from
  node A and `dn` sources it. Each carries the pump's pulsed charge gain (`cp_gain_up`,
  `cp_gain_dn`, measured with comparisons of a few to 40 ps) for `pfd_reset` + `cp_gain_span`
  after it turns on and its DC current (`icp_up`, `icp_dn`) after that. The parameter names
  follow the PFD outputs.
- **CDAC.** The rise of `win` (the first PFD edge) starts a rectangular pulse of `cdac_pulse`
  carrying the measured charge at the code, linear between the codes of the fit's table
  (`cdac_table` at `cdac_codes`), times g(word) / g(`cdac_table_word`). The gain curve g is 1 at
  word 16 and goes linearly to `cdac_gain_lo` at word 0 and `cdac_gain_hi` at word 63. The
  zero-code charge and the curvature scale with g because they come from the same sources.
  The table is taken at the jitter run's lock point and the LMS's target word, where the loop
  uses it, so the DAC's bow reaches node A as it does on the chip.
- **Loop filter.** Node A has C2 to ground and R1 in series with C1. With a constant current
  i the charge mean (C2 vA + C1 v1)/(C1 + C2) rises by i dt/(C1 + C2) and the difference
  vA - v1 relaxes with tau = R1 C1 C2/(C1 + C2) toward i tau/C2. Node A and C1 are held
  between 0 and vdd, because the pump cannot drive past its supplies. Only a band that cannot
  reach the target gets there.
- **Sample-hold.** 50 ps after the later of the pump and CDAC pulses, node A and C3 share
  their charge, vA = vtune = (C2 vA + C3 vtune)/(C2 + C3). vtune then holds until the next
  sample. This is the lumped update that R7's sample-hold filter makes exact.
- **Preset.** Node A and vtune sit at vmid (or v_quarter), and C1 charges toward it through R1.
  With `pump_en` low the PFD is held in reset, so no pulse and no sample happens.
- **Sampler.** A new edge pairs with the latest unpaired edge of the other input, as the PFD
  does. The sampler takes the level of fb on the reference edge, and fb is a pulse `fb_width`
  wide, so `early` is 1 only when fb - ref lies between t - `fb_width` and t, with
  t = `sampler_offset`, the threshold the fit measures. The drawn sampler has no trim input,
  so nothing moves t. fb that leads by more than its pulse reads late.

Optional inputs for the benches are `ref_delay` (a reference phase step), `freq_scale` (a
frequency disturbance) and `ring_jitter` (rms ring timing noise added at each sample, taken
from the 1/f^2 part of L(f) by `noise.ring_jitter_per_cycle`).

## Logic

The Python logic follows the logic's contract. The MASH is `model/mash.py`, unchanged. It is
run again over the words already used whenever the word source changes (spread start), which
keeps every output already taken. A few choices are the model's own:

- The divider is released with the first (N_int - 16) divisions lengthened by one period at
  the loop release as well as in each comparison, so that the first fb edges land near the
  reference edges. Without it the first fb edge comes N_int - 16 ring periods early.
- The MASH restarts from reset at every release.
- The comparison is decided by count, as `race` does: the fb edges up to half a reference
  period after ref edge 32 against 32, and on a tie the parity of the fb edges before ref
  edge 32. The sampler takes no part in it.
- Acquisition that lasts 1024 reference cycles from the release starts a new search, also from
  the override band. After three of them `acq_fail` is set and the loop stays on its band.
- The lock detector samples the fb - ref count half a reference period before each
  reference rising edge.

`model/mash.py` is the bit-exact reference of rtl/mash111.sv and rtl/residue.sv: the same
accumulators, dither LFSR, output, residue and 6-bit requantiser, indexed by division cycle
k = 0, 1, ... from the first enabled fb edge after reset or enable:

```
A1[k] = A1[k-1] + frac[k] + dith[k]   mod 2^W    (carry c1[k])
A2[k] = A2[k-1] + A1[k]               mod 2^W    (carry c2[k])
A3[k] = A3[k-1] + A2[k]               mod 2^W    (carry c3[k])
y[k]  = c1[k] + c2[k] - c2[k-1] + c3[k] - 2 c3[k-1] + c3[k-2]             in -3..+4
r[k]  = sum over j <= k of (y[j] - (frac[j] + dith[j]) / 2^W) = -(A3[k] - 2 A3[k-1] + A3[k-2]) / 2^W
v[k]  = r[k] + e[k-1] - bb_trim / 256,  c[k] = round_half_up(v[k] / LSB),  e[k] = v[k] - c[k] LSB
d[k]  = 32 + c[k],  LSB = 5/64 of a ring period
```

r > 0 means that the fb edge closing division k comes r ring periods late, and the CDAC then
sources (d > 32). The trim term is the phase offset loop's (LMS section); the model runs the
requantiser one division at a time for it (`mash.requantise_step`), and with the trim at 0
its codes are `mash.run`'s. After fb edge m the pins carry p = y[m-1] and d_div = d[m-1], and the
reference-domain code in the cycle of fb edge n is d[n - 1 - DIV_LAT] (rtl/residue.sv).
`tb/check_mash.py` runs the model over the inputs that each tb_mash trace states and compares
every word: y, p, p_sat, dith, r and d_div at index k, and d, sgn and small in the reference
domain at index n - 1 - DIV_LAT (32, 0 and 1 before index 0). A missing or extra line counts
as mismatching words, and a missing or unreadable trace fails the comparison.

The LMS is the rule derived in the LMS section below, which replaces the plan's. Registers not
in the contract (`lms_regressor`, `offset_gated`, `offset_window`, `offset_limit`, `trim_bits`,
`gear`) are model options. Their defaults are that rule, and the study sets them to the plan's
rule for comparison.

## Linear loop

At a lock point (band, vtune, Kvco from the curves) the loop is written two ways. Kvco is the
slope of the curve's segment that holds the lock point, which is the local slope wherever the
fit measured one, and Icp below is the mean of the two pulsed charge gains.

- **Exact per-cycle map.** The state (vA, v1, vtune, output delay) at reference edge n goes to
  edge n + 1 through the charge -Icp e[n] on C2, the network for ts = cdac_pulse + 50 ps, the
  share onto C3, and the network for T - ts. The output delay falls by Kvco (vtune_old ts +
  vtune_new (T - ts))/f0. The transfer from reference delay to output delay is read at
  z = exp(j 2 pi f T). The bandwidth and peaking rows come from it. A 2 ps reference step in the
  time-domain plant follows the map within 3 % of the step
  (`test_exact_map_matches_time_domain_step`).
- **Continuous paths.** Each noise source reaches the output through its continuous
  open-loop path: node A's impedance Z(s), the sample-hold S(s) (sharing pole, zero-order hold
  and the delay ts) and the ring's |Kvco|/(f0 s). The loop's correction is 1 - H from the exact
  map, which repeats every f_ref as a sampled loop's does. The purely continuous loop
  G(s) = Icp f_ref Z(s) S(s) |Kvco| / (f0 s) gives 4.38 MHz and 2.04 dB at the example's
  ratio-24 lock point against the exact map's 4.73 MHz and 1.51 dB (`make model-study`), which is
  why it is not used for the loop's correction.

## Noise

Each source's output timing spectrum is integrated from 10 kHz to 100 MHz at 3.0125 GHz.

| source | input spectrum | transfer to output |
|---|---|---|
| ring | 2 L(f) from `ring_l_dbc` | 1 - H |
| pump | `pump_in2` x the pump's on-time fraction (mean abs(e) + 2 pfd_reset) | node-A current |
| CDAC | `cdac_in2` x cdac_pulse f_ref | node-A current |
| R1 | 4kT R1 in series with R1 | divider onto node A, then the loop |
| sample switch | kT/(C2 + C3) each sample, held | vtune to output |
| quantization | per-cycle charge error of the time-domain run, imaged every f_ref | node-A current |

The quantization charge error is the charge of each cycle plus Icp (e[n] - r[n]/f0): what is
left after the loop's own phase error is taken out, which is the canceller's error, the pump's
up/dn mismatch on the residue and the in-cycle effects. It is taken over 8192 cycles after the
LMS has run for 200 us. A reference-rate charge sequence is an impulse train, so its spectrum
repeats every 125 MHz and reaches 100 MHz through its images (R8).

### The DAC's curvature

The quantization term carries the DAC's curvature, because the plant takes each pulse's charge
from the table. Its share is split out from the same 8192 pulses (`noise.cdac_bow`). Each
pulse's charge from the table is fitted by least squares with an offset and a slope in the
code, both scaled by the pulse's gain. The loop removes the offset (a static phase offset) and
the LMS the slope, so the remainder is what the bow leaves in node A. That sequence goes through
the same node-A transfer as the quantization charge, and its rms timing over 10 kHz-100 MHz
is `jitter_dac_inl_ps` (row `r18_dac_inl_jitter`, at most 1 ps). The split is linear and
takes no second run, so it does not depend on where the LMS of another run ends. The bench also prints the jitter of a second run in which the table is
replaced by the straight line through its code 32 with the end-point slope
(`jitter_straight_dac_ps`), and `cdac_inl_lsb`, the table's largest distance from its end-point
line.

## Runs and figures

| figure | run |
|---|---|
| bw_mhz, peaking_db | cold start at ratios 20.0, 24.0, 26.4; exact map at the band and vtune it ends on |
| settle_us | the same cold starts: reset release to the last 32-cycle mean outside 100 ppm; the record must hold 2 us after it (12 us run, extended to 40 us) |
| jitter_ps | ratio 24.1, LMS from its preset for 200 us, then 8192 cycles for the quantization spectrum |
| jitter_dac_inl_ps | the pulses of the same 8192 cycles, the table less its fitted line |
| cdac_inl_lsb | the fit's table alone |
| ssc_down_ppm | spread on at 3.0 GHz from lock, 4.5 triangle periods, every 0.5 us window sliding by one cycle |
| peak_reduction_db | the same record against a ratio-24 run of the same length; averaged Hann segments of 1.5/RBW (noise bandwidth 100 kHz), zero-padded four times |

Extra figures: the band, vtune and Kvco at each ratio, the local and the chord Kvco at the
ratio-24 lock point (`kvco_local_ghz_v`, `kvco_chord_ghz_v`), the pump's pulsed charge gain
(`cp_gain_fc_ps`, and each sign's) beside its DC current in the same unit (`icp_dc_fc_ps`),
jitter by source, the LMS gain word
and trim at the end of the jitter run and the word's distance from the charge-balance word
(`lms_word_error`, held to 6 words by a project row), the 100 ps step's peak and settling at ratio 24 from the
model's own band, the jitter with the gain held at word 16 (x1), and the
gain word after 200 us from each rail (with its convergence time when it ends within two words
of 16).
`loop.phase_step(params, band=...)` runs the 100 ps reference step from lock for the step
comparison and returns e[n]; `measure.step_response` gives the peak and the 5 ps settling.

`make model-example` runs `all_figures` on the example parameters in tests/cases (ring curves
shaped to the project's tt figures, placeholder noise spectra, not a fit) in under a minute
on one core, and writes `doc/plots/noise_example.png`. Its output at this revision:

| figure | value |
|---|---|
| bw_mhz (20.0, 24.0, 26.4) | 5.34, 4.73, 4.74 MHz |
| peaking_db | 1.42, 1.51, 1.51 dB |
| settle_us | 3.24, 3.23, 3.23 us |
| jitter_ps | 2.23 ps (ring 1.66, quantization 1.00, CDAC 0.80, R1 0.56, pump 0.37, switch 0.31) |
| ssc_down_ppm | 218 to 4681 ppm |
| peak_reduction_db | 17.6 dB |
| LMS gain word after 200 us | 10 (jitter run, from word 16), 16 from word 0, 16 from word 63 |
| jitter with the gain held at word 16 | 2.16 ps (quantization 0.84 ps) |
| 100 ps step at ratio 24: peak, settling to 5 ps | 95.4 ps, 432 ns |

## Step against the transistor loop

The loop bench's integer settling run starts on its lock point with the reference 100 ps late
at the PFD, and at tt, ss_hot and ff_cold (and at tt with wire loads x2) the model replays that
start (doc/benches.md, "The step"). The bench fits the model's time-domain parameters at the
corner beside the settling run, takes the ring from the same measured points as the run's
behavioural ring, locks the model on the run's band and delays its reference by the run's own
step, the final fb - ref offset less the first edge's. The model's e[n] is taken between the
nearest edges, as the run's is, and `step_response` takes its value before the step as the
final value, since a phase step leaves a type-II loop's static offset where it was. The figures
of the last whole run are in doc/results.md (rows step_peak and step_settle and their
doubled-wire twins).

Earlier forms of this comparison ran twin transistor loops outside the whole sign-off and are
described in doc/failures.md ("Step bench", "Cold start at ss_hot and the step comparison").

## Review answers in the model

| finding | test or figure | result on the example parameters |
|---|---|---|
| R1 canceller sign | `test_r1_canceller_lowers_inband_noise`: quantization timing noise below 5 MHz with the canceller, without it and with its sign reversed | lower with it, higher reversed; total 18x lower with it |
| R2 LMS from both rails | `test_r2_lms_converges_from_both_rails`: from gain words 0 and 63, 200 us from lock, tt and four scaled cases | within one word of the best word at seed 1; the spread over seeds is in the LMS section |
| R5, R13 RC sweep | `test_r5_r13_rc_sweep_holds_bandwidth_and_peaking` (listed miss), R1 and C scaled 0.64 to 1.44 | peaking 2.0 to 2.6 dB with R1 x0.64 and 2.00 dB at x0.8/x0.8 |
| R9 target sweep | `test_r9_dense_target_sweep_locks_inside_the_window`: 33 targets 2.5 to 3.3 GHz | every one locks with vtune 10 mV inside the window |

## LMS

### What the sampler sees on a gated edge

Edge n's fb - ref is t[n] = T0 r[n] + phi[n], where T0 is the ring period and phi the phase
the loop leaves. Edge j's charge after the canceller is

    q[j] = -Icp phi[j] - eps Icp T0 r[j] + q0,    eps = 1 - g / g*

where g* is the CDAC gain that matches Icp T0 r and q0 holds the zero-code charge and the pump
mismatch. The sample-hold moves vtune only after both pulses, so q[j] cannot move edge j. The
ring integrates the frequency step, so q[j] moves every later edge. With h[k] the closed-loop
timing shift of edge j + k per unit charge at edge j (h[0] = 0), the part of a gated edge that
depends on the gain is

    t_g[n] = eps Icp T0 sum_{k>=1} h[k] r[n-k] = eps Icp T0 sum_{k>=1} (h[k] - h[k-1]) R[n-k]
    R[n]   = r[0] + ... + r[n] = c3[n] - A2[n] / 2^W

(summation by parts, since r[j] = R[j] - R[j-1]). In the MASH, R[n] 2^W = A3[n-1] - A3[n] read
as a signed (W+1)-bit difference, and its sign is the third accumulator's carry. A charge sunk
into node A lowers vtune and speeds the ring, so h < 0 in fb - ref: with eps > 0
(under-cancelled) and R > 0 the edge comes early. h grows over the first cycles while the ring
integrates the kick on C2 and C3, and the loop takes it back over about ten cycles, so the
weights h[k] - h[k-1] are largest and of one sign at k = 1 and 2. The regression of gated
fb - ref on r[n-1] .. r[n-10] shows that shape (below).

The plan's regressor sgn(r[n-1]) keeps only h[1] and weights a single residue. The residue is
anticorrelated from edge to edge, so on gated edges the earlier terms outweigh it with the
opposite sign, and the rule moved the gain the wrong way. Of the two large weights, R[n-2]
gives the steeper correlation with the gain (Results), so it is the regressor.

### Rule

On a reference cycle whose residue flag says abs(r[n]) < 1/64 period:

    x[n] = sgn R[n-2]   if abs(R[n-2]) >= 1/8 period, else 0
    A    = A + (MU >> s) e[n] x[n]       (12 bits, saturating; G = A[11:2], gain word G[9:4])

with e = +1 when fb led ref. The gain term is proportional to R while the terms that do not
depend on the gain are not, so edges with a small R[n-2] are left out.

| item | value |
|---|---|
| accumulator A | 12 bits, G = A[11:2] (preset G_PRESET << 2) |
| MU | 64 (one gain word a step), a power of two |
| step shift s | 0 .. 5: +1 after two reversals of the sign of the 32-cycle block sum of e x, -1 after two blocks of one sign |
| phase trim | 6 bits signed, 1/256 ring period a step at the requantiser's input (1.3 ps at 3.0 GHz, -41 .. +40 ps) |
| offset loop | gated cycles only, windows of 4 decisions, trim -1 when all 4 are early, +1 when all 4 are late |
| cal_fail | gain word at 0 or 63 for 1024 consecutive gated cycles, cleared by reset only |

The offset loop must run on the gated cycles. With p+ and p- the shares of x = +1 and -1 and
m+ and m- the mean e after each, the mean step is p+ m+ - p- m-. With no gain error
(m+ = m- = m) it is (p+ - p-) m, and at 24.1 the signs are not balanced, so a phase offset
between the locked loop and the sampler's threshold moves the gain. The mean gated fb - ref
moves with the gain, mainly by the CDAC's zero-code charge, so the trim must slew as fast as the
gain moves it, and its range must cover the offset at every word on the way.

The sampler decides at its own threshold, so the trim moves the loop instead. It is subtracted
from the requantiser's input, and the DAC then carries a standing charge of bb_trim / 256 of a
ring period of pump charge (at the charge-balance word), which the pump cancels with a static
phase offset of the same size. Each step moves the locked phase by about 1.3 ps at 3.0 GHz, and
the error feedback spreads the step's fraction of an LSB over the following codes. With the
sampler as drawn and no such loop, the pump's and the CDAC's zero-phase charge held fb 4 to
43 ps off the threshold and the gain word went to 53-61 at every corner (model bench at commit
cc9b496, doc/failures.md).

The step shift is a cheap gear change. A reversing block sum means the gain is near its zero,
so the step halves. Blocks of one sign mean it is travelling, so the step doubles back.

### Results

From `make model-study` on the example parameters, with 0.75 ps of ring noise a reference
period, run while the model still moved the sampler's threshold by the trim. The study has not
been rerun since the trim moved to the CDAC code, so these figures describe the rule, not the
present loop:

| figure | value |
|---|---|
| gated fb - ref after x = +1 / -1, plan's sgn r[n-1], words 0, 16, 63 | 2.83 / 0.74, 9.61 / 9.13, 23.46 / 25.34 ps |
| the same for x from R[n-2] | 0.63 / 3.69, 9.35 / 9.31, 26.57 / 20.37 ps |
| gated fb - ref per period of r[n-1] .. r[n-10], word 0 | -7.5 -12.9 -15.3 -15.2 -13.9 -11.9 -9.5 -6.4 -3.4 -1.1 ps |
| the same at word 16 | 0.3 0.9 1.2 1.3 0.9 0.2 -0.4 -0.6 -0.5 -0.2 ps |
| mean step per gated cycle, x from R[n-1], words 12 to 18 | +0.036 +0.017 +0.010 -0.004 -0.009 -0.032 -0.013 |
| the same, x from R[n-2] | +0.048 +0.034 +0.002 -0.007 -0.031 -0.064 -0.080 |
| quantization jitter, words 13 to 17 | 0.866, 0.829, 0.812, 0.817, 0.833 ps (least at word 15) |
| plan's rule, word after 200 us from 0 / 63 | 2 / 4 |
| this rule, word after 200 us from 0 / 63 (tt, ring x0.72, ring x1.67, RC x0.8, RC x1.2) | 16 / 15, 15 / 16, 15 / 15, 14 / 15, 15 / 16 |
| this rule, seeds 1 to 4, tt, from 0 / 63 | 16 / 15, 15 / 16, 14 / 13, 12 / 13 |
| the same, ring x1.67 | 15 / 15, 17 / 18, 13 / 15, 13 / 13 |

Both regressors cross zero between words 14 and 15, next to the least quantization jitter at
word 15, but R[n-2]'s mean step changes about 2.5 times faster with the word (0.021 against
0.008 a word over words 12 to 18), so it is the one used. The response to r[n-k] keeps one sign
over the first five edges and shrinks together near word 16, which is the shape the derivation
gives.

From either rail the word comes within three words of the best word in 60 to 140 us. The
200 us holds 1264 gated cycles at 24.1, and near the best word the mean step changes by about
0.02 a word against a step spread of about one, so one run can place the word only to about a
word. `test_r2_lms_converges_from_both_rails` checks one word at seed 1 in each case; with the
phase offset loop on the CDAC code three of its ten cases end two or three words off (RC x0.8
from both rails, RC x1.2 from the top) and are listed misses. Over seeds 1 to 4 at tt and ring x1.67, 8 of 16
runs end within one word and all 16 within three. The jitter run of `make model-example`
(ring noise from the example's L(f), about 1 ps a period) ends at word 10 from its preset of 16,
with 1.10 ps of quantization jitter against 0.81 ps at word 15. A tighter figure needs more
gated cycles, that is a longer calibration.

## Bias under mismatch

The mismatch draws (doc/fit.md, Threshold mismatch) include the bias block beside the pump,
the CDAC and the sampler. It draws from its own stream of each seed, so the other cells keep the
offsets they had. The seed's pump and CDAC decks take their reference from the seed's own bias
block, so its offsets reach `icp_up`, `icp_dn`, `cdac_zero` and `cdac_lsb` as measured, and no
separate scaling is applied. Before those decks, a short operating point of the seed's bias
block with the fit's consumer diodes gives `mismatch_s<seed>_iref_cp_ua` and
`mismatch_s<seed>_iref_dac_ua`.

For each seed the model takes the bandwidth and peaking of the closed-loop transfer at the
nominal cold starts' lock points (band and vtune at ratios 20, 24 and 26.4), because the bias
moves the pump and the DAC and not the ring. The bench prints `mismatch_bw_mhz` and
`mismatch_peaking_db` once for each seed and ratio, seed by seed in the ratios' order, and
names the seed and ratio of each on stderr. Rows `bias_mismatch_bw` and
`bias_mismatch_peaking` hold them to the specification's 2.5-10 MHz and 2 dB.

Results of `signoff sim signoff/sabspread.toml model --corner CORNER` at commit 4d05a1e, wire
loads x1 (at tt, ss_hot and ss_cold with `--at wl=1 -j 1`). The nominal bias gives 20.76,
22.55, 22.78 and 22.38 uA at tt, ss_hot, ss_cold and ff_hot (bias_start). ff_cold was not run.

| corner, seed | iref_cp / iref_dac (uA) | up / dn current (uA) | bandwidth (MHz) at 20, 24, 26.4 | peaking (dB) |
|---|---|---|---|---|
| tt, nominal | | 62.3 / 63.0 | 4.40, 4.63, 5.74 | 1.03, 1.00, 0.90 |
| tt, 1 | 21.35 / 21.06 | 44.8 / 60.7 | 3.63, 3.83, 4.78 | 1.15, 1.12, 0.98 |
| tt, 2 | 22.84 / 21.95 | 41.3 / 78.0 | 4.09, 4.31, 5.37 | 1.07, 1.04, 0.93 |
| tt, 3 | 19.93 / 19.43 | 79.1 / 80.0 | 5.62, 5.90, 7.19 | 0.91, 0.90, 0.94 |
| ss_hot, nominal | | 67.4 / 67.6 | 6.17, 5.54, 5.40 | 1.33, 1.10, 1.05 |
| ss_hot, 1 | 21.97 / 21.80 | 54.7 / 66.0 | 5.60, 5.00, 4.86 | 1.11, 0.97, 0.96 |
| ss_hot, 2 | 22.76 / 22.29 | 51.3 / 77.3 | 5.87, 5.26, 5.12 | 1.21, 1.02, 0.99 |
| ss_hot, 3 | 21.16 / 20.80 | 78.1 / 76.8 | 6.87, 6.22, 6.06 | 1.69, 1.36, 1.29 |
| ss_cold, nominal | | 67.1 / 68.7 | 6.90, 4.79, 3.79 | 0.88, 1.00, 1.14 |
| ss_cold, 1 | 23.58 / 23.36 | 47.6 / 66.9 | 5.81, 3.96, 3.13 | 0.91, 1.11, 1.28 |
| ss_cold, 2 | 25.29 / 24.24 | 44.4 / 87.2 | 6.58, 4.54, 3.59 | 0.88, 1.03, 1.18 |
| ss_cold, 3 | 21.57 / 20.89 | 86.2 / 88.0 | 8.59, 6.16, 4.93 | 1.17, 0.89, 0.98 |
| ff_hot, nominal | | 69.0 / 68.6 | 3.39, 5.29, 3.77 | 1.23, 0.95, 1.15 |
| ff_hot, 1 | 22.70 / 22.39 | 52.7 / 65.9 | 2.88, 4.51, 3.20 | 1.36, 1.04, 1.27 |
| ff_hot, 2 | 23.99 / 23.27 | 48.6 / 81.0 | 3.13, 4.90, 3.48 | 1.29, 0.99, 1.21 |
| ff_hot, 3 | 21.64 / 21.24 | 83.3 / 82.7 | 4.14, 6.38, 4.61 | 1.09, 0.89, 1.03 |

Both rows are met at the four corners run, ff_hot being the corner with the lowest bandwidth.
Against the nominal bias, the seeds move its outputs by about -8 to +11 %, while the pump's own
mirrors move its currents by -34 to +29 % (design review R22), so the pump now sets the spread
of the bandwidth. The nominal pump at ss_cold, 3 x 22.4-22.9 uA, shows that the copies stay
saturated at the pump's input there. The lowest seed bandwidth is 2.88 MHz (ff_hot, seed 1,
ratio 20), 15 % under the nominal 3.39 MHz.

## Calibration under mismatch

The bench runs the calibration again with each mismatch seed's pump, CDAC and sampler, fed by
the seed's bias block (doc/fit.md, Threshold mismatch). `model/calibration.py` starts the LMS and the phase offset loop
from their presets (word 16, trim 0) at ratio 24.1 with the ring's timing noise, runs them for
200 us from lock and judges the last 50 us:

- the gain word against the word, unrounded, at which one code of the table's end-point slope
  carries 5/64 of a ring period of the pump's mean DC current (the fit's rule for the table's
  word, the charge-balance word);
- the median fb - ref of the gated decisions against the sampler's measured threshold, which
  the offset loop must bring together.

The gain has converged when `cal_fail` is clear, the word stays off both rails and its mean is
within 6 words of the charge-balance word. The offset loop has converged when the logic reports
its trim settled, the trim stays off both rails and the gated median lies within 5 ps of the
threshold. The bench prints the mean word and its ideal, the mean trim and the gated offset
with the nominal blocks (`calibration_*`) and with each seed (`mismatch_s1_*` to
`mismatch_s3_*`), and `mismatch_cal_failures`, the number of seeds where either has not
converged.

Results of the model bench at tt in the clean-clone `.ci/run` of commit 18d63e5, wire loads x1, the nominal currents,
charge and offset from the run's params.json:

| blocks | up / dn current (uA) | code-32 charge (fC) | sampler offset (ps) | word / ideal | trim | gated offset (ps) | converged |
|---|---|---|---|---|---|---|---|
| nominal | 62.3 / 63.0 | +0.35 | 6.7 | 18.1 / 13.9 | +4.0 | -0.35 | yes |
| seed 1 | 44.8 / 60.7 | +28.79 | 7.3 | 61.0 / 7.8 | +31 | +1339 | no |
| seed 2 | 41.3 / 78.0 | -5.79 | 6.3 | 34.0 / 16.3 | -32 | -25.2 | no |
| seed 3 | 79.1 / 80.0 | +19.46 | 6.3 | 61.0 / 29.6 | +31 | +499 | no |

`mismatch_cal_failures` is 3. At seeds 1 and 3 the CDAC's code-32 charge (16 and 13 LSB) and at
seed 2 the pump's up/dn mismatch hold the loop further from the sampler's threshold than the
offset loop's 6-bit range reaches, so the trim stays on a rail, the gated decisions are
one-sided and the gain word walks away from its ideal (the LMS section). The cause and the fix
are in doc/failures.md (Calibration under threshold mismatch).
