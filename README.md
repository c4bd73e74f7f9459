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

The figures below come from the spec checks of the `signoff run` of commit daf3c81 (`.ci/run`
in a clean clone with an empty HOME, 2026-12-22, from 23:09 UTC). Every row was met or is on
`signoff/pending`. The run was stopped in its fault phase after 84 minutes, so it has no
verdict: its new planted fault reran the loop bench at five corners one after another, and the
fault now targets a twin row at tt (below, "Simulation time"). They predate the steered CDAC
(its own runs are quoted under the table), the DAC's measured noise and the whole transistor
loop's record; the clean-clone `.ci/run` of the final commit had not ended when this was
written. Each cell is the value nearest
the limit at that corner, with
wire loads doubled in brackets (those rows are reported, not gated), and the last two columns
name the corner with the least margin at x1 and at x2. The table is made by benches/summary.py
from the run's folders (`make record`), every figure is listed with its run in doc/results.md,
doc/margins.md gives each binding row's margin at x1 and x2 and how it moved
(benches/margins.py). doc/datasheet.md needs a run's verdict and is still the one generated
from the whole run of commit 46ef037, before the ring's bleed resistors and the bias block's
new copies. The bandwidth to ssc
rows, r18 and mismatch_cal come from the phase-domain model fitted at the corner (model bench),
the flow rows from OpenROAD, the others from transistor schematics. The model bench now runs to
its end with wire loads x2 at every corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst x1 | worst x2 |
|---|---|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.21 (1.207) | 0.721 (0.7197) | 0.78 (0.7785) | 2.149 (2.145) | 1.952 (1.949) | ff_cold: 2.149 | ff_cold: 2.145 |
| range_high | >= 3.3 GHz | 6.458 (6.366) | 3.866 (3.807) | 4.513 (4.444) | 10.8 (10.66) | 9.225 (9.108) | ss_hot: 3.866 | ss_hot: 3.807 |
| band_overlap | >= 20 % | 49.88 (51.11) | 35.54 (37.16) | 51.83 (53.04) | 55.77 (56.83) | 44.34 (45.66) | ss_hot: 35.54 | ss_hot: 37.16 |
| bandwidth | 2.5 to 10 MHz | 4.431..5.745 (4.027..5.3) | 5.281..6.097 (4.611..5.631) | 3.728..6.899 (3.817..7.947) | 4.258..6.42 (4.205..6.203) | 3.473..5.342 (3.479..5.109) | ff_hot: 3.473..5.342 | ff_hot: 3.479..5.109 |
| peaking | <= 2 dB | 1.026 (1.086) | 1.303 (1.128) | 1.15 (1.138) | 1.209 (1.222) | 1.211 (1.212) | ss_hot: 1.303 | ff_cold: 1.222 |
| jitter | <= 5 ps | 2.412 (2.242) | 3.554 (3.276) | 1.963 (2.064) | 1.825 (2.205) | 3.154 (3.117) | ss_hot: 3.554 | ss_hot: 3.276 |
| jitter_stretch | <= 4 ps | 2.412 | 3.554 | 1.963 | 1.825 | 3.154 | ss_hot: 3.554 |  |
| cold_start | <= 5 us | 3.84 (3.832) | 4.224 (4.016) | 3.792 (3.968) | 3.576 (3.584) | 3.608 (3.592) | ss_hot: 4.224 | ss_hot: 4.016 |
| ssc_deviation | 0 to 5000 ppm | 213.2..4683 (213.6..4685) | 189.8..4721 (213.5..4693) | 216.1..4687 (218.2..4687) | 204.4..4695 (204.8..4692) | 209.8..4694 (204.6..4710) | ss_hot: 189.8..4721 | ff_hot: 204.6..4710 |
| ssc_peak_reduction | >= 12 dB | 17.63 (17.62) | 17.69 (17.64) | 17.65 (17.66) | 17.63 (17.63) | 17.64 (17.72) | tt: 17.63 | tt: 17.62 |
| duty | 47 to 53 % | 49.44..50.61 (49.43..50.61) | 49.46..50.74 (49.44..50.76) | 49.45..50.59 (49.42..50.62) | 49.37..50.48 (49.38..50.48) | 49.38..50.6 (49.36..50.6) | ss_hot: 49.46..50.74 | ss_hot: 49.44..50.76 |
| lock | <= 100 ppm | 4.397 (5.494) | 3.683 (4.918) | 5.398 (7.676) | 2.949 (3.181) | 4.002 (4.35) | ss_cold: 5.398 | ss_cold: 7.676 |
| ref_spur | <= -35 dBc | -87.07 (-85.23) | -88.74 (-101.7) | -84.3 (-83.31) | -82.44 (-82.15) | -91.18 (-97.89) | ff_cold: -82.44 | ff_cold: -82.15 |
| power | <= 40 mW | 2.956 (2.987) |  |  |  |  | tt: 2.956 | tt: 2.987 |
| step_peak | <= 20 % | 0.6809 (0.6158) | 8.097 |  | 2.01 |  | ss_hot: 8.097 | tt: 0.6158 |
| step_settle | <= 20 % | 6.25 (2.778) | 38.18 |  | 1.695 |  | ss_hot: 38.18 | tt: 2.778 |
| frac_lock | <= 100 ppm | 9.962 (5.245) |  |  |  |  | tt: 9.962 | tt: 5.245 |
| logic | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| flow_setup | >= 0 ns | 1.328 |  |  |  |  | tt: 1.328 |  |
| flow_hold | >= 0 ns | 0.0181 |  |  |  |  | tt: 0.0181 |  |
| flow_violations | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| logic_power | printed (mW) | 3.8 |  |  |  |  |  |  |
| settle_before_window | >= 0 ns | 184 (120) | 256 (160) | 112 (24) | 224 (184) | 224 (192) | ss_cold: 112 | ss_cold: 24 |
| tr_count | <= 0 | 0 | 0 | 0 | 0 | 0 | tt: 0 |  |
| tr_sign | <= 0 | 0 | 0 | 0 | 0 | 0 | tt: 0 |  |
| tr_start | -110 to -90 ps | -99.93 | -98.54 | -98.01 | -99.74 | -98.53 | ss_cold: -98.01 |  |
| tr_agreement | <= 30 % | 8.088 | 3.24 | 9.421 | 22.3 | 1.977 | ff_cold: 22.3 |  |
| frac_tr_count | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| frac_tr_sign | <= 0 | 0 |  |  |  |  | tt: 0 |  |
| ring_drift | <= 20 ppm | 1.31 | 5.07 | 1.99 | 0.16 | 2.93 | ss_hot: 5.07 |  |
| r1_polarity | >= 0.5 MHz | 6.757 |  |  |  |  | tt: 6.757 |  |
| r11_samp_ns | >= 0.5 ns | 1.584 (1.596) | 2.3 (2.318) | 1.516 (1.53) | 1.014 (1.022) | 1.556 (1.566) | ff_cold: 1.014 | ff_cold: 1.022 |
| r11_samp_clear | <= 0 ps | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt: 0 | tt: 0 |
| r12_zero_lsb | <= 1 LSB | 1.309 | 1.682 | 1.217 | 1.672 | 1.428 | ss_hot: 1.682 |  |
| cdac_carry_dnl | <= 0.5 LSB | 0.0582 | 0.0102 | 0.036 | 0.2391 | 0.0299 | ff_cold: 0.2391 |  |
| r18_dac_inl_jitter | <= 1 ps | 1.775 | 2.815 | 1.711 | 1.39 | 2.285 | ss_hot: 2.815 |  |
| mismatch_cal | <= 0 | 3 | 3 | 3 | 3 | 3 | tt: 3 |  |
| bias_mismatch_bw | 2.5 to 10 MHz | 3.659..7.189 | 4.755..6.8 | 3.079..8.587 | 3.295..9.097 | 2.951..6.434 | ff_hot: 2.951..6.434 |  |
| bias_mismatch_peaking | <= 2 dB | 1.147 | 1.649 | 1.294 | 1.431 | 1.34 | ss_hot: 1.649 |  |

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
on a loop whose gain is cut: the planted fault `vtune_decoupling` (1 nF on vtune inside the
ring, which neither the ring's points nor the settling run see) fails it. lock, ref_spur, frac_lock and the step rows come from the settling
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
2a0980f), where the shared top device gave 1.39-2.82 ps. The model's jitter is 1.02-2.56 ps,
worst at ff_hot, where the LMS ends three words above the charge-balance word (`lms`).

Not met, and on `signoff/pending` with the reason: the CDAC's zero code (r12) at node A's low
end at tt, ss_hot and ff_hot, the calibration under threshold mismatch (mismatch_cal: the LMS
and the sampler trim fail at all three seeds at every corner, because mismatch moves the DAC's
zero code by several LSB and its zero trim is not built), and the step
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
settled ring to 20 ppm (row `ring_drift`). Not built yet: the sampler's
threshold trim. The logic goes through Yosys and OpenROAD with the ASAP7 cells (doc/flow.md,
`doc/plots/logic_layout.png`); the kit's KLayout deck still finds 212 items on its layout that
the router's own check does not (`flow_drc`). Six planted faults are caught, three in circuits,
two in the logic and one in the flow's constraints (doc/benches.md, "Planted faults"), and
doc/datasheet.md with the jitter budget by block is generated from the whole run. The settling
runs at tt (integer and fractional, and the fractional run with the CDAC off) of the whole run
of commit 46ef037: `doc/plots/lock.png` (benches/plot_lock.py; `make plots` draws it from a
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

Minutes of each bench run in the `signoff run` of commit daf3c81 (wall time on 8 cores of
2.0 GHz, from its run folders' file times by benches/runtimes.py; wire loads x1 / x2). Its
spec checks took 64 minutes from `.ci/run`'s start, against 60.5 in the whole run of commit
46ef037 (70 minutes in all), mostly because the loop bench's transistor run now runs free for
160 ns before its ten cycles. Five planted faults were caught within 9 minutes after that.
The sixth, `vtune_decoupling`, was aimed at `tr_agreement`, a row at every corner, and signoff
reruns a fault's row at each of its corners with one worker: the loop bench five times in a
row, about 65 minutes, which would have taken the run to about 135 minutes. The run was
stopped there (it had caught the fault at tt, 98.4 % against 30 %), and the fault now targets
`tr_agreement_wl2`, the same row at tt with wire loads x2, one loop run of about 13 minutes
beside the flow fault's 10. A whole run of that commit has not been made, so its time is an
estimate. The flow's planted fault reruns the whole flow, on up to eight threads (doc/flow.md,
"Wall time").

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cdac_charge | 2 | 2 | 2 | 2 | 2 |
| duty | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| flow | 10 |  |  |  |  |
| frac | 15 / 12 |  |  |  |  |
| logic | 5 |  |  |  |  |
| loop | 18 / 13 | 18 / 13 | 17 / 14 | 25 / 17 | 18 / 13 |
| model | 14 / 15 | 13 / 16 | 14 / 14 | 26 / 16 | 19 / 15 |
| osc | 5 / 7 | 6 / 8 | 5 / 7 | 9 / 7 | 6 / 6 |
| polarity | 2 |  |  |  |  |
| samp_timing | 3 / 3 | 4 / 3 | 4 / 3 | 4 / 3 | 3 / 3 |

A loop or frac bench run holds two or three ngspice processes at once (the settling run, the
transistor run and, in frac, the CDAC-off run), and at the step corners the step model's fit
beside them. signoff queues its jobs in the order of the limits' rows, every doubled-wire run
after the x1 runs and the project's own benches last, and the planted faults after every spec
check. The eight slots are full for most of the spec part; the flow bench (9 minutes here)
starts after the logic bench. The ff_cold model and loop runs (26 and 20 minutes) are the
longest single jobs; the ff_cold settling run takes a 3 ps largest step (doc/failures.md). A
0.7 us run of the whole transistor loop would take about 38.5 minutes of one core at tt
(`make speed`).
