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

The figures below come from the clean-clone `.ci/run` of commit 18d63e5 (empty HOME,
2026-12-25 01:16 to 02:32 UTC, SIGNOFF OPEN, exit 0; `make record` wrote doc/results.md,
doc/margins.md and doc/datasheet.md with the jitter budget by block from its run folders). The
design is that of the phase offset loop (the sampler as drawn, `bb_trim` moving the locked
phase through the CDAC code). Each cell is the value nearest the limit at that corner, with
wire loads doubled in brackets (those rows are reported, not gated), and the last two columns
name the corner with the least margin at x1 and at x2. The bandwidth to ssc rows, r18,
mismatch_cal and lms_word_error come from the phase-domain model fitted at the corner (model
bench), the flow rows from OpenROAD, the others from transistor schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst x1 | worst x2 |
|---|---|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.209 (1.207) | 0.721 (0.7197) | 0.7799 (0.7785) | 2.149 (2.145) | 1.952 (1.948) | ff_cold: 2.149 | ff_cold: 2.145 |
| range_high | >= 3.3 GHz | 6.461 (6.368) | 3.866 (3.807) | 4.514 (4.444) | 10.81 (10.67) | 9.229 (9.111) | ss_hot: 3.866 | ss_hot: 3.807 |
| band_overlap | >= 20 % | 49.94 (51.17) | 35.54 (37.16) | 51.84 (53.05) | 55.74 (56.97) | 44.41 (45.68) | ss_hot: 35.54 | ss_hot: 37.16 |
| bandwidth | 2.5 to 10 MHz | 4.814..6.203 (4.375..5.747) | 5.244..6.066 (4.559..5.598) | 4.055..7.435 (4.159..8.533) | 4.645..7.052 (4.501..6.748) | 3.419..5.254 (3.409..5.029) | ff_hot: 3.419..5.254 | ff_hot: 3.409..5.029 |
| peaking | <= 2 dB | 0.8332 (0.8821) | 1.319 (1.142) | 0.9398 (0.9252) | 1.005 (1.026) | 1.248 (1.253) | ss_hot: 1.319 | ff_hot: 1.253 |
| jitter | <= 5 ps | 1.426 (1.413) | 2.061 (2.124) | 1.59 (1.478) | 1.114 (1.193) | 1.661 (1.692) | ss_hot: 2.061 | ss_hot: 2.124 |
| jitter_stretch | <= 4 ps | 1.426 | 2.061 | 1.59 | 1.114 | 1.661 | ss_hot: 2.061 |  |
| cold_start | <= 5 us | 3.984 (3.936) | 4.424 (4.048) | 3.848 (4.008) | 3.608 (3.608) | 3.608 (3.584) | ss_hot: 4.424 | ss_hot: 4.048 |
| ssc_deviation | 0 to 5000 ppm | 211.4..4687 (211.6..4689) | 218..4685 (203.1..4696) | 221.2..4680 (216..4684) | 220.2..4688 (221..4689) | 206.2..4692 (209.5..4691) | ff_hot: 206.2..4692 | ss_hot: 203.1..4696 |
| ssc_peak_reduction | >= 12 dB | 17.65 (17.65) | 17.64 (17.64) | 17.62 (17.66) | 17.65 (17.62) | 17.66 (17.67) | ss_cold: 17.62 | ff_cold: 17.62 |
| duty | 47 to 53 % | 49.44..50.61 (49.43..50.61) | 49.46..50.74 (49.44..50.76) | 49.45..50.59 (49.42..50.62) | 49.37..50.48 (49.38..50.48) | 49.38..50.6 (49.36..50.6) | ss_hot: 49.46..50.74 | ss_hot: 49.44..50.76 |
| lock | <= 100 ppm | 4.368 (5.18) | 4.53 (5.831) | 4.948 (7.653) | 2.705 (2.975) | 4.311 (4.508) | ss_cold: 4.948 | ss_cold: 7.653 |
| ref_spur | <= -35 dBc | -94.13 (-90) | -83.03 (-87.44) | -86.6 (-84.84) | -85.85 (-85.13) | -82.71 (-84.13) | ff_hot: -82.71 | ff_hot: -84.13 |
| power | <= 40 mW | 3.008 (3.04) |  |  |  |  | tt: 3.008 | tt: 3.04 |
| step_peak | <= 20 % | 2.193 (1.904) | 0.4225 |  | 3.035 |  | ff_cold: 3.035 | tt: 1.904 |
| step_settle | <= 20 % | 12.5 (8.451) | 20 |  | 3.39 |  | ss_hot: 20 | tt: 8.451 |
| frac_lock | <= 100 ppm | 2.829 (3.083) |  |  |  |  | tt: 2.829 | tt: 3.083 |
| logic | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| flow_setup | >= 0 ns | 1.336 |  |  |  |  | tt: 1.336 |  |
| flow_hold | >= 0 ns | 0.0169 |  |  |  |  | tt: 0.0169 |  |
| flow_violations | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| logic_power | printed (mW) | 5.5 |  |  |  |  |  |  |
| settle_before_window | >= 0 ns | 184 (128) | 176 (64) | 136 (16) | 224 (200) | 184 (168) | ss_cold: 136 | ss_cold: 16 |
| tr_count | <= 0 | 0 | 0 | 0 | 0 | 0 | tt: 0 |  |
| tr_sign | <= 0 | 0 | 0 | 0 | 0 | 0 | tt: 0 |  |
| tr_start | -110 to -90 ps | -99.93 | -98.54 | -98.01 | -99.53 | -98.53 | ss_cold: -98.01 |  |
| tr_agreement | <= 30 % | 6.774 (4.223) | 1.45 | 9.06 | 12.25 | 1.456 | ff_cold: 12.25 | tt: 4.223 |
| tr_agreement_wl2 | <= 30 % |  |  |  |  |  | tt wl=2: 4.223 |  |
| frac_tr_count | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| frac_tr_sign | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| ring_drift | <= 20 ppm | 1.46 | 5.07 | 1.63 | 0.4 | 2.72 | ss_hot: 5.07 |  |
| r1_polarity | >= 0.5 MHz | 5.596 |  |  |  |  | tt: 5.596 |  |
| r11_samp_ns | >= 0.5 ns | 1.626 (1.637) | 2.365 (2.382) | 1.553 (1.57) | 1.043 (1.049) | 1.602 (1.61) | ff_cold: 1.043 | ff_cold: 1.049 |
| r11_samp_clear | <= 0 ps | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt: 0 | tt: 0 |
| r12_zero_lsb | <= 1 LSB | 1.247 | 2.358 | 0.5965 | 0.9783 | 2.766 | ff_hot: 2.766 |  |
| cdac_carry_dnl | <= 0.5 LSB | 0.1117 | 0.0931 | 0.0558 | 0.1682 | 0.2881 | ff_hot: 0.2881 |  |
| r18_dac_inl_jitter | <= 1 ps | 0.01081 | 0.02323 | 0.03624 | 0.007626 | 0.02594 | ss_cold: 0.03624 |  |
| mismatch_cal | <= 0 | 3 | 3 | 3 | 3 | 3 | tt: 3 |  |
| bias_mismatch_bw | 2.5 to 10 MHz | 3.982..7.723 | 4.72..6.766 | 3.347..9.217 | 3.576..9.933 | 2.907..6.334 | ff_cold: 3.576..9.933 |  |
| bias_mismatch_peaking | <= 2 dB | 0.9347 | 1.667 | 1.062 | 1.195 | 1.381 | ss_hot: 1.667 |  |
| lms_word_error | <= 6 words | 0.862 | 2.099 | 8.813 | 0.1003 | 2.379 | ss_cold: 8.813 |  |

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
(1/256 of a ring period a step, +-41 ps, doc/logic.md). The sign-LMS then ends within 2.4 words
of the charge-balance word at four corners and 8.8 words above it at ss_cold (row
`lms_word_error`), and the model's jitter is 1.11-2.06 ps, worst at ss_hot (model bench in the
clean-clone `.ci/run` of commit 18d63e5).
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

Minutes of each bench run in the clean-clone `.ci/run` of commit 18d63e5 (wall time on 8 cores
of 2.0 GHz, from its run folders' file times by benches/runtimes.py; wire loads x1 / x2). The
whole run took 76 minutes on this machine with nothing else running: its spec checks 67
(4004 s) and the six planted faults 9 (558 s), with pytest's 7 beside them. The integer
settling run takes an 8 ps largest step with a 1e-16 C charge tolerance, the decks driven by
PWL sources a 5 ps step with 1e-17 C, and the ring survey a 6 ps cap (doc/benches.md,
doc/failures.md "A whole sign-off past CI's time, second pass"); the doubled-wire runs leave out
what no row reads there.

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cdac_charge | 2 | 2 | 2 | 2 | 1 |
| duty | 2 / 2 | 2 / 2 | 2 / 2 | 2 / 2 | 2 / 2 |
| flow | 15 |  |  |  |  |
| frac | 22 / 15 |  |  |  |  |
| logic | 8 |  |  |  |  |
| loop | 23 / 16 | 22 / 15 | 23 / 16 | 39 / 17 | 24 / 16 |
| model | 13 / 12 | 12 / 11 | 13 / 10 | 23 / 13 | 17 / 10 |
| osc | 7 / 6 | 7 / 5 | 7 / 6 | 12 / 10 | 8 / 9 |
| polarity | 2 |  |  |  |  |
| samp_timing | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

A loop or frac bench run holds two or three ngspice processes at once where a row reads its
transistor run (every corner at wire load 1, and tt at wire load 2), and the settling run alone
elsewhere; at the step corners the step model's fit runs beside them. signoff queues its jobs in
the order of the limits' rows, every doubled-wire run after the x1 runs and the project's own
benches last, and the planted faults after every spec check. The ff_cold loop and model runs
(39 and 23 minutes) are the longest single jobs; the ff_cold transistor run stopped on a time
step at 4 ps, 111 ns in, and ran again whole at 3 ps. A 0.7 us run of the whole transistor loop would take about 38.5 minutes
of one core at tt (`make speed`).
