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
  extended beyond the end points with the end slopes. The ring starts `bias_settle` after
  `bias_en`. Its phase is kept in ring periods.
- **Divider.** A division of m ring periods closes on the ring edge m periods after the edge that
  opened it. The fb edge follows that ring edge by `div_delay`. After `div_hold` falls the first
  division is `first_division` periods, counted from the ring edge at or before the release.
  The modulus set after an fb event belongs to the division that edge opens.
- **PFD and pump.** A tri-state PFD: the first edge of a pair turns on `up` (ref) or `dn` (fb),
  the second turns on the other, and both reset `pfd_reset` later. `up` sinks `icp_up` from
  node A and `dn` sources `icp_dn`, so the parameter names follow the PFD outputs.
- **CDAC.** The rise of `win` (the first PFD edge) starts a rectangular pulse of `cdac_pulse`
  carrying (cdac_zero + (code - 32) cdac_lsb) g, where g is 1 at gain word 16 and goes linearly
  to `cdac_gain_lo` at word 0 and `cdac_gain_hi` at word 63. The zero-code charge scales with
  g because it comes from the same sources.
- **Loop filter.** Node A has C2 to ground and R1 in series with C1. With a constant current
  i the charge mean (C2 vA + C1 v1)/(C1 + C2) rises by i dt/(C1 + C2) and the difference
  vA - v1 relaxes with tau = R1 C1 C2/(C1 + C2) toward i tau/C2.
- **Sample-hold.** 50 ps after the later of the pump and CDAC pulses, node A and C3 share
  their charge, vA = vtune = (C2 vA + C3 vtune)/(C2 + C3). vtune then holds until the next
  sample. This is the lumped update that R7's sample-hold filter makes exact.
- **Preset.** Node A and vtune sit at vmid (or v_quarter), and C1 charges toward it through R1.
  With `pump_en` low the PFD is held in reset, so no pulse and no sample happens.
- **Sampler.** A new edge pairs with the latest unpaired edge of the other input, as the PFD
  does. `early` is 1 when fb - ref is below `sampler_offset` + `bb_trim` x 1 ps.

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
- The comparison's decision is taken from the times of ref edge 32 and fb edge 32 against the
  sampler's threshold, which is what the sampler decides for that pair.
- The lock detector samples the fb - ref count half a reference period before each
  reference rising edge.

Registers not in the contract are model options for the LMS study below (`lms_regressor`,
`offset_gated`, `offset_window`, `offset_limit`). Their defaults are the contract's algorithm.

## Linear loop

At a lock point (band, vtune, Kvco from the curves) the loop is written two ways.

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

## Runs and figures

| figure | run |
|---|---|
| bw_mhz, peaking_db | cold start at ratios 20.0, 24.0, 26.4; exact map at the band and vtune it ends on |
| settle_us | the same cold starts: reset release to the last 32-cycle mean outside 100 ppm; the record must hold 2 us after it (12 us run, extended to 40 us) |
| jitter_ps | ratio 24.1, LMS from its preset for 200 us, then 8192 cycles for the quantization spectrum |
| ssc_down_ppm | spread on at 3.0 GHz from lock, 4.5 triangle periods, every 0.5 us window sliding by one cycle |
| peak_reduction_db | the same record against a ratio-24 run of the same length; averaged Hann segments of 1.5/RBW (noise bandwidth 100 kHz), zero-padded four times |

Extra figures: the band, vtune and Kvco at each ratio, jitter by source, the LMS gain word
and trim at the end of the jitter run, the 100 ps step's peak and settling at ratio 24 from the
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
| settle_us | 3.14, 3.13, 3.13 us |
| jitter_ps | 2.94 ps (quantization 2.17, ring 1.66, CDAC 0.80, R1 0.56, pump 0.37, switch 0.31) |
| ssc_down_ppm | 207 to 4695 ppm |
| peak_reduction_db | 17.6 dB |
| LMS gain word after 200 us | 1 (jitter run), 2 from word 0, 2 from word 63 |
| jitter with the gain held at word 16 | 2.16 ps (quantization 0.84 ps) |
| 100 ps step at ratio 24: peak, settling to 5 ps | 95.4 ps, 432 ns |

## Review answers in the model

| finding | test or figure | result on the example parameters |
|---|---|---|
| R1 canceller sign | `test_r1_canceller_lowers_inband_noise`: quantization timing noise below 5 MHz with the canceller, without it and with its sign reversed | lower with it, higher reversed; total 18x lower with it |
| R2 LMS from both rails | `test_r2_lms_converges_from_both_rails` (listed miss) | fails, see below |
| R5, R13 RC sweep | `test_r5_r13_rc_sweep_holds_bandwidth_and_peaking` (listed miss), R1 and C scaled 0.64 to 1.44 | peaking 2.0 to 2.6 dB with R1 x0.64 and 2.00 dB at x0.8/x0.8 |
| R9 target sweep | `test_r9_dense_target_sweep_locks_inside_the_window`: 33 targets 2.5 to 3.3 GHz | every one locks with vtune 10 mV inside the window |

## The LMS as specified does not converge

With the contract's LMS (G += mu e[n] sgn(r[n-1]) on cycles with abs(r[n]) < 1/64, sampler offset
loop over all cycles), the gain word ends near 2 from both rails and from its preset at 24.1.
`make model-study` prints the evidence, and the figures below are from its run on the example
parameters.

- The offset loop sums `early` over all cycles, where fb - ref is the residue (hundreds of ps),
  so it balances the residue's sign and never sees the phase error of the gated cycles. The
  static phase offset (about 9.5 ps on gated cycles at word 16, from the CDAC's zero-code charge
  and the pump mismatch) therefore stays, `early` is constant on gated cycles, and the update
  becomes mu sgn(r[n-1]), whose mean is not zero. The trim stays at 0 or 1.
- The ring integrates frequency, so edge n is moved by the uncancelled charge of every earlier
  edge, not only of edge n-1. Because the residue is anticorrelated from cycle to cycle,
  sgn(r[n-1]) gives the wrong sign. With the LMS frozen at word 0 (under-cancelled), the
  mean fb - ref of gated cycles is 2.84 ps after r[n-1] > 0 and 0.70 ps after r[n-1] < 0, the
  opposite of the rule, and at word 16 it is still 0.54 ps apart. The sign of the summed residue
  (A3[n-2] - A3[n-1] in the MASH) gives 2.01 against 2.52 ps at word 0, 24.76 against 23.34 ps
  at word 63 and no difference at word 16.

With the summed-residue regressor, an offset loop on gated cycles only (16 decisions, limit 8)
and a trim range of +-32 ps, the gain word went from 0 to 20 by 40 us and wandered between 11
and 21 after it, and from 63 down to 24 at 200 us and 15 at 240 us. That is the right
direction from both rails but not settled within 200 us. The mean fb - ref of gated cycles
itself moves from 2.3 to 23.9 ps between words 0 and 63, which a +-16 ps trim cannot follow.
