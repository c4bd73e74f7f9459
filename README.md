# sabspread

sabspread is the spread-spectrum transmit clock generator of a 6 Gb/s SATA PHY: a fractional-N
charge-pump PLL on ASAP7 at 0.7 V. A banded three-stage pseudo-differential ring runs at
3.0 GHz (half the line rate) and clocks a half-rate serializer on both edges through a CML
buffer. A MASH 1-1-1 modulator follows a triangular down-spread and steps a four-cell 2/3
divider chain, and a 6-bit charge-domain DAC beside the pump cancels its quantization noise,
its gain calibrated in the background by sign-LMS from a bang-bang sampler. The design is
pre-layout, on the kit's predictive models, with ideal resistors and capacitors (+-20 % over
corners) and stated wire loads.

## Block diagram

```
 ref ─┬─────────►┌─────┐ up/dn ┌──────┐  node A  ┌────────────┐ vtune ┌──────────────┐ ringp/n ┌─────┐ outp/n
      │    fb ──►│ pfd ├──────►│  cp  ├────┬────►│ lf: R1C1,C2│──────►│ vco: ring,   ├────────►│ cml ├─► serializer
      │          └─┬───┘       └──────┘    │     │ switch, C3 │       │ bands, header│         └─────┘
      │            │ win         ┌──────┐  │     └─────▲──────┘       └──────┬───────┘
      │            └────────────►│ cdac ├──┘      samp │                     │ tap (full swing)
      │   ┌───────┐              └──▲───┴─────────────┘                     ▼
      ├──►│ bbpd  │ early           │ d[5:0], g[5:0]            ┌─────────────────────┐   ┌────────┐
      │   └───────┴──────┐          │                           │ div23_tspc, div23 x3 ├──►│ retime ├─► fb
      │                  ▼          │                           └─────────▲───────────┘   └───┬────┘
      │   ┌─────────────────────────┴───────────────┐  p[3:0], rst        │                   │ cap
      └──►│ logic (SystemVerilog): seq, band_search, ├─────────────────────┘◄──────────────────┘
          │ race, lock_det, regs, tri_gen, mash111,  │  band[4:0], sel ──► vco, retime
          │ residue, lms                             │  preset, preset_sel ──► bias, cp
          └──────────────────────────────────────────┘  bias (beta multiplier, start-up) ──► all
```

The blocks are hand-written SPICE subcircuits in `blocks/` (how each works: doc/blocks.md;
ports: doc/interfaces.md). The loop is drawn in xschem (`xschem/sabspread.sch`, picture in
`doc/plots/sabspread_sch.png`), the logic is in `rtl/` (doc/logic.md), the phase-domain model
in `model/` (doc/model.md, fitted per corner by benches/lib/fit.py, doc/fit.md), the benches in
`benches/` and the sign-off configuration in `signoff/`.

## Results

The figures below come from the clean-clone `.ci/run` of commit b80ae02 (empty HOME,
2026-12-24 10:03 to 12:53 UTC, SIGNOFF OPEN, exit 0; `make record` wrote doc/results.md,
doc/margins.md and doc/datasheet.md with the jitter budget by block from its run folders). The
design is that of the phase offset loop (the sampler as drawn, `bb_trim` moving the locked
phase through the CDAC code). Each cell is the value nearest the limit at that corner, with
wire loads doubled in brackets (those rows are reported, not gated), and the last two columns
name the corner with the least margin at x1 and at x2. The bandwidth to ssc rows, r18,
mismatch_cal and lms_word_error come from the phase-domain model fitted at the corner (model
bench), the flow rows from OpenROAD, the others from transistor schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst x1 | worst x2 |
|---|---|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.21 (1.207) | 0.721 (0.7197) | 0.78 (0.7785) | 2.149 (2.145) | 1.952 (1.949) | ff_cold: 2.149 | ff_cold: 2.145 |
| range_high | >= 3.3 GHz | 6.458 (6.366) | 3.866 (3.807) | 4.513 (4.444) | 10.8 (10.66) | 9.225 (9.108) | ss_hot: 3.866 | ss_hot: 3.807 |
| band_overlap | >= 20 % | 49.88 (51.11) | 35.54 (37.16) | 51.83 (53.04) | 55.77 (56.83) | 44.34 (45.66) | ss_hot: 35.54 | ss_hot: 37.16 |
| bandwidth | 2.5 to 10 MHz | 4.816..6.204 (4.388..5.739) | 5.241..6.063 (4.58..5.598) | 4.052..7.433 (4.162..8.538) | 4.619..6.971 (4.533..6.741) | 3.794..5.809 (3.427..5.05) | ff_hot: 3.794..5.809 | ff_hot: 3.427..5.05 |
| peaking | <= 2 dB | 0.8331 (0.8806) | 1.318 (1.142) | 0.9403 (0.9247) | 1.009 (1.023) | 0.9817 (1.249) | ss_hot: 1.318 | ff_hot: 1.249 |
| jitter | <= 5 ps | 1.44 (1.405) | 2.061 (2.124) | 1.477 (1.496) | 1.17 (1.183) | 1.39 (1.663) | ss_hot: 2.061 | ss_hot: 2.124 |
| jitter_stretch | <= 4 ps | 1.44 | 2.061 | 1.477 | 1.17 | 1.39 | ss_hot: 2.061 |  |
| cold_start | <= 5 us | 3.976 (3.936) | 4.424 (4.04) | 3.848 (4.032) | 3.608 (3.616) | 3.656 (3.592) | ss_hot: 4.424 | ss_hot: 4.04 |
| ssc_deviation | 0 to 5000 ppm | 211.4..4687 (212.3..4686) | 218..4685 (203.1..4696) | 219.1..4678 (217..4684) | 220.2..4688 (218.7..4689) | 209.2..4694 (209.5..4691) | ff_hot: 209.2..4694 | ss_hot: 203.1..4696 |
| ssc_peak_reduction | >= 12 dB | 17.65 (17.64) | 17.64 (17.64) | 17.62 (17.66) | 17.63 (17.62) | 17.67 (17.66) | ss_cold: 17.62 | ff_cold: 17.62 |
| duty | 47 to 53 % | 49.44..50.61 (49.43..50.61) | 49.46..50.74 (49.44..50.76) | 49.45..50.59 (49.42..50.62) | 49.37..50.48 (49.38..50.48) | 49.38..50.6 (49.36..50.6) | ss_hot: 49.46..50.74 | ss_hot: 49.44..50.76 |
| lock | <= 100 ppm | 4.164 (4.789) | 4.432 (5.643) | 5.106 (7.371) | 2.46 (3.271) | 4.084 (4.589) | ss_cold: 5.106 | ss_cold: 7.371 |
| ref_spur | <= -35 dBc | -93.46 (-89.81) | -83.55 (-89.12) | -86.12 (-84.78) | -84.72 (-84.61) | -82.64 (-84.83) | ff_hot: -82.64 | ff_cold: -84.61 |
| power | <= 40 mW | 3.008 (3.04) |  |  |  |  | tt: 3.008 | tt: 3.04 |
| step_peak | <= 20 % | 2.202 (1.935) | 0.4236 |  | 3.026 |  | ff_cold: 3.026 | tt: 1.935 |
| step_settle | <= 20 % | 13.85 (5.797) | 21.21 |  | 3.39 |  | ss_hot: 21.21 | tt: 5.797 |
| frac_lock | <= 100 ppm | 2.829 (3.083) |  |  |  |  | tt: 2.829 | tt: 3.083 |
| logic | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| flow_setup | >= 0 ns | 1.336 |  |  |  |  | tt: 1.336 |  |
| flow_hold | >= 0 ns | 0.0169 |  |  |  |  | tt: 0.0169 |  |
| flow_violations | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| logic_power | printed (mW) | 5.5 |  |  |  |  |  |  |
| settle_before_window | >= 0 ns | 176 (144) | 168 (88) | 136 (32) | 224 (192) | 192 (176) | ss_cold: 136 | ss_cold: 32 |
| tr_count | <= 0 | 0 | 0 | 0 | 0 | 0 | tt: 0 |  |
| tr_sign | <= 0 | 0 | 0 | 0 | 0 | 0 | tt: 0 |  |
| tr_start | -110 to -90 ps | -99.93 | -98.54 | -98.01 | -99.53 | -98.53 | ss_cold: -98.01 |  |
| tr_agreement | <= 30 % | 6.929 (4.467) | 1.626 | 9.287 | 12.53 | 1.562 | ff_cold: 12.53 | tt: 4.467 |
| tr_agreement_wl2 | <= 30 % |  |  |  |  |  | tt wl=2: 4.467 |  |
| frac_tr_count | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| frac_tr_sign | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| ring_drift | <= 20 ppm | 1.31 | 5.07 | 1.99 | 0.16 | 2.93 | ss_hot: 5.07 |  |
| r1_polarity | >= 0.5 MHz | 5.596 |  |  |  |  | tt: 5.596 |  |
| r11_samp_ns | >= 0.5 ns | 1.626 (1.638) | 2.366 (2.384) | 1.554 (1.568) | 1.042 (1.05) | 1.6 (1.612) | ff_cold: 1.042 | ff_cold: 1.05 |
| r11_samp_clear | <= 0 ps | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt: 0 | tt: 0 |
| r12_zero_lsb | <= 1 LSB | 1.248 | 2.358 | 0.5947 | 0.978 | 2.768 | ff_hot: 2.768 |  |
| cdac_carry_dnl | <= 0.5 LSB | 0.1134 | 0.0937 | 0.0567 | 0.1685 | 0.2907 | ff_hot: 0.2907 |  |
| r18_dac_inl_jitter | <= 1 ps | 0.01055 | 0.02295 | 0.03482 | 0.008644 | 0.02602 | ss_cold: 0.03482 |  |
| mismatch_cal | <= 0 | 3 | 3 | 3 | 3 | 3 | tt: 3 |  |
| bias_mismatch_bw | 2.5 to 10 MHz | 3.983..7.723 | 4.717..6.763 | 3.344..9.214 | 3.557..9.831 | 3.22..6.965 | ff_cold: 3.557..9.831 |  |
| bias_mismatch_peaking | <= 2 dB | 0.9347 | 1.666 | 1.062 | 1.2 | 1.091 | ss_hot: 1.666 |  |
| lms_word_error | <= 6 words | 0.1371 | 2.099 | 6.814 | 1.105 | 0.3844 | ss_cold: 6.814 |  |

**The closed-loop rows come from the specification's two-run form.** On these 2.0 GHz cores a
0.7 us run of the whole transistor loop is projected at 38.5 minutes at tt (`make speed`:
13.1 ms a time point), and in the whole run of commit 65392b8 the 0.6 us loop runs took 46 (tt)
to 91 minutes (ff_cold), more than CI's 120 minutes allow for ten of them. The specification
lets two runs stand in where a closed-loop run would take over 30 minutes a corner, and `loop`
and `frac` take that form (doc/benches.md): a settling run in which the ring, CML buffer,
divider chain and retimer are one behavioural block, fitted to the ring's measured points at
the corner's lock point (local slope and the band's curvature), with the PFD, sampler, pump,
CDAC, filter and bias as transistors; and ten reference cycles of the whole transistor loop.
Both start on the fitted curve's lock point with the reference 100 ps late at the PFD. The
integer settling run, 1.2 us, settles that step to within 5 ps of its final value in 440 to
584 ns (504 to 672 with wire loads x2, phase_settle_ns, run of commit daf3c81), and its judged window, the last
0.5 us, starts after that (row `settle_before_window`, at least 112 ns before it, 24 ns with wire
loads x2 at ss_cold). The transistor cycles show one fb edge a cycle and the modulus's ring
cycles in every division (rows `tr_count`, `frac_tr_count`). In integer mode the transistor
ring and dividers first run free for 160 ns with the PFD held in reset, and the reference is
released on fb's own edge, 100 ps late at the PFD (row `tr_start`). The correction and vtune's
move over the ten cycles are taken net of the ring's drift, fitted on the free run, and must
agree with the settling run's same cycles within 30 % (row `tr_agreement`), so the check fails
on a loop whose gain is cut, such as the planted fault `vtune_decoupling` (1 nF on vtune inside
the ring, which neither the ring's points nor the settling run see; the whole sign-off plants
it against the shorter open-loop polarity row `r1_polarity`). lock, ref_spur, frac_lock and the step rows come from the settling
run, power from the transistor run. At tt, ss_hot and ff_cold, and at tt with wire loads x2, the
loop bench fits the model at the corner beside the settling run and replays the run's own step
(86 to 97 ps against the loop's final offset) from lock on the same band: the peaks agree within
0.6-8.1 % and the settling within 1.7-6.3 %, except at ss_hot, where the model settles in
272 ns against the run's 440 ns (38 %). The specification's Figures section has the
closed-loop rows from the whole transistor loop, so lock, ref_spur and frac_lock stay on
`signoff/pending` (closed_loop_form) although signoff counts them met. The fractional settling
run with the CDAC held at code 32 beside the cancelling one (design review R7): vtune ripple
7.58 mV against 0.82 mV cancelling at tt.

**The whole transistor loop is on record beside the two-run rows.** `make loop-transistor` runs
the loop with every block as transistors at the five corners, five runs side by side, from the
preset codes with node A and vtune at the predicted lock point and the reference released
100 ps late, for 1.8 us (doc/loop_transistor.md, carried by doc/results.md; commit f157ed4).
At tt, ss_hot, ss_cold and ff_hot the step settled within 5 ps in 584, 760, 736 and 432 ns
(the settling runs of commit daf3c81: 512, 440, 584 and 472 ns), lock read 0.3-1.8 ppm and the
spur -83.2 to -91.1 dBc over the last 0.5 us, every division counted 24, and a 1.8 us run took
40-56 minutes of one core. At ff_cold, with 2 ps steps and 99 minutes, it locked at 0.07 ppm,
but its settling time could not be read (a tail too flat for the final-value fit), and the
record lists that as a failure. The whole loop settles later where its ring starts further off
its target (pending `whole_loop_settling`). The record predates the steered CDAC.

The CDAC steers always-on code units between node A and a dump held at node A's level, each
branch on its own cascode, with a fixed source in every pulse, so every branch sees the same
drain voltage at every code: its bow's share of the jitter (r18_dac_inl_jitter) is now
0.0085-0.036 ps against 1 ps at the five corners (model bench in the `.ci/run` of commit
2a0980f), where the shared top device gave 1.39-2.82 ps.

The drawn sampler has no threshold trim, so the logic's phase offset loop moves the locked
phase onto the sampler's own threshold instead, through a standing charge in the CDAC code
(1/256 of a ring period a step, +-41 ps, doc/logic.md). The sign-LMS then ends within 2.1 words
of the charge-balance word at four corners and 6.8 words above it at ss_cold (row
`lms_word_error`), and the model's jitter is 1.17-2.06 ps, worst at ss_hot (model bench in the clean-clone `.ci/run` of commit b80ae02).
With the model's sampler held at its measured threshold and no such loop, the gain word railed
and the jitter read 5.85-9.99 ps at tt, ss_hot and ff_hot (doc/failures.md).


Not met, and on `signoff/pending` with the reason: the CDAC's zero code (r12) at node A's low
end at tt, ss_hot and ff_hot, the calibration under threshold mismatch (mismatch_cal: the LMS
and the phase offset loop fail at all three seeds at every corner, because mismatch moves the DAC's
zero code by several LSB and its zero trim is not in the design yet), the LMS's word at ss_cold
(lms_word_error, 6.8 words from the charge-balance word against 6, with jitter no worse than
with the gain held at that word), and the step
comparison's settling at ss_hot (the model's first-cycle correction is 2.7 times the run's
there, doc/failures.md). The band-search race (r16_race_errors, met at every corner in its own
runs) stays open because its bench runs outside the whole run, for its time (`signoff sim
benches/race.toml race`). The crossings of the
ranges (`make crossings`, doc/crossings.md) found the DAC's zero code off by up to 2.74 LSB and
the bias current between 12.4 and 29.1 uA with the earlier bias block; both are listed. The
bias block's copies are now stacked and degenerated for matching, and the model bench draws
threshold mismatch on it with the pump, CDAC and sampler, printing each seed's bandwidth and
peaking (rows `bias_mismatch_bw`, `bias_mismatch_peaking`). The ring's band capacitors have
bleed resistors, so the off switches' bottom plates no longer charge up for over 100 ns after
the ring starts; the osc bench holds the drift from the loop bench's ring-point window to the
settled ring to 20 ppm (row `ring_drift`). The logic goes through Yosys and OpenROAD with the ASAP7 cells (doc/flow.md,
`doc/plots/logic_layout.png`); the kit's KLayout deck still finds 212 items on its layout that
the router's own check does not (`flow_drc`). Six planted faults are caught, three in circuits,
two in the logic and one in the flow's constraints (doc/benches.md, "Planted faults"), and
doc/datasheet.md with the jitter budget by block is generated from the whole run. The settling
runs at tt (integer and fractional, and the fractional run with the CDAC off) of the whole run
of commit 5456526: `doc/plots/lock.png` (benches/plot_lock.py; `make plots` draws it from a
`make` run's folders). The ring's bands at tt:
`doc/plots/tuning_tt.png` (benches/plot_tuning.py).

## On a fresh machine

```
make          # netlist and draw the loop, run every bench at tt, write build/results.md
make test     # pytest and the RTL benches beside the whole sign-off (signoff run), the gate
```

`make` writes its tt table to build/results.md, lists every missed row and every bench that could not run, and fails only for the second; doc/results.md keeps the record of the last whole sign-off run. `make` needs `xvfb-run` (Debian packages xvfb and xauth) to draw the schematic. `.ci/run`
installs what the project uses (pip: numpy, scipy, matplotlib, pytest, cocotb 2; apt: make,
patch, xvfb, xauth and GNU time where missing), runs `make test` and prints `signoff/pending`.
Other targets: `make blocks` (the block benches at the five corners, doc/blocks_measured.md),
`make crossings` (doc/crossings.md), `make flow`, `make flow-drc` and `make flow-plot` (the
logic through Yosys and OpenROAD, the kit's KLayout deck on its layout, and
doc/plots/logic_layout.png; doc/flow.md), `make record` and `make datasheet` (doc/results.md,
doc/margins.md and doc/datasheet.md from a whole run), `make fault-model` (the model bench at
tt with the planted CDAC fault), `make model-example` and `make model-study` (the model on its
example parameters).

## Sign-off

The project needs the machine's `signoff` command (`signoff help`). It is the project's
sign-off, and the project writes no check of its own in its place. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means every failure
is on `signoff/pending`. The locked limits are `signoff/sabspread.limits.toml` (never edited
here); `signoff/sabspread.toml` adds the cells, the benches and the project's own rows that
answer the design review (doc/design_review.rst).

## Simulation time (design review R10)

Minutes of each bench run in the clean-clone `.ci/run` of commit b80ae02 (wall time on 8 cores
of 2.0 GHz, from its run folders' file times by benches/runtimes.py; wire loads x1 / x2). The
whole run took 170 minutes on this machine: its spec checks 133 (7956 s) and the six planted
faults 37 (2250 s), beside pytest's 14.5. That is over CI's 120 minutes, so this design's
whole sign-off does not fit CI on this machine (signoff/pending, `ci_time`). Nothing else ran
beside it. The eight slots hold up to three ngspice processes each (the loop bench's settling
run, transistor run and step fit), so each job ran 1.5 to 2 times longer than alone; the faults
run after every spec check, each with one worker, and cdac_bit_swap reruns cdac_charge at the
five corners in a row. Since that run the PWL-driven decks and the ring survey take fewer time
points (doc/failures.md, "A whole sign-off past CI's time, second pass"), and the model fits
took 15.8 to 27.4 minutes of one core against 22.3 to 34.3; but the clean-clone run of commit
cff980b, read while it ran and not finished, reached the doubled-wire osc runs at the same time
as the run of b80ae02: the loop bench's settling and transistor runs set the length.

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cdac_charge | 7 | 7 | 7 | 6 | 7 |
| duty | 4 / 3 | 4 / 3 | 3 / 3 | 4 / 3 | 3 / 2 |
| flow | 21 |  |  |  |  |
| frac | 34 / 23 |  |  |  |  |
| logic | 11 |  |  |  |  |
| loop | 44 / 31 | 45 / 30 | 45 / 31 | 63 / 38 | 45 / 30 |
| model | 26 / 22 | 27 / 26 | 26 / 22 | 45 / 21 | 34 / 20 |
| osc | 15 / 10 | 14 / 10 | 15 / 13 | 25 / 15 | 15 / 13 |
| polarity | 3 |  |  |  |  |
| samp_timing | 8 / 6 | 8 / 6 | 7 / 6 | 7 / 6 | 6 / 7 |

A loop or frac bench run holds two or three ngspice processes at once where a row reads its
transistor run (every corner at wire load 1, and tt at wire load 2), and the settling run alone
elsewhere; at the step corners the step model's fit runs beside them. signoff queues its jobs in
the order of the limits' rows, every doubled-wire run after the x1 runs and the project's own
benches last, and the planted faults after every spec check. The ff_cold loop and model runs
(63 and 45 minutes) are the longest single jobs; the ff_cold settling run takes a 3 ps largest
step (doc/failures.md). A 0.7 us run of the whole transistor loop would take about 38.5 minutes
of one core at tt (`make speed`).
