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
          │ lock_det, regs, tri_gen, mash111,        │  band[4:0], sel ──► vco, retime
          │ residue, lms                             │  preset, preset_sel ──► bias, cp
          └──────────────────────────────────────────┘  bias (beta multiplier, start-up) ──► all
```

The blocks are hand-written SPICE subcircuits in `blocks/` (how each works: doc/blocks.md;
ports: doc/interfaces.md). The loop is drawn in xschem (`xschem/sabspread.sch`, picture in
`doc/plots/sabspread_sch.png`), the logic is in `rtl/` (doc/logic.md), the phase-domain model
in `model/` (doc/model.md, fitted per corner by benches/lib/fit.py, doc/fit.md), the benches in
`benches/` and the sign-off configuration in `signoff/`.

## Results

The figures below come from the whole `signoff run` of commit 84b3f68 (`.ci/run` in a clean
clone with an empty HOME, 2026-12-20 from 22:36 UTC), completed by `signoff sim` runs where that
run did not give them. The whole run was stopped after about 95 minutes, with every x1 run of the
osc, model, loop, frac and logic benches done and the doubled-wire-load loop runs still going
(doc/failures.md, "Whole run with the step bench"), so its loop figures are those of a 0.7 us
run and the x2 loop, frac and step cells are empty. Its step runs at tt and ss_hot were refused
by a fault of the bench that was mended after it. The step figures come from
`signoff sim ... step` runs of commit 411f35b (tt with wire loads x1 and x2, ss_hot), the
r1, r11 and r12 rows from `signoff sim` runs of commit b4f068e (polarity, samp_timing and
cdac_charge at each corner). Each cell is the value nearest the limit at that corner, with wire
loads doubled in brackets (those rows are reported, not gated). The table is made by
benches/summary.py from those run folders, and every figure is listed with its run in
doc/results.md. The bandwidth to ssc rows come from the phase-domain model fitted at the corner
(model bench), the others from transistor schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.212 (1.21) | 0.7225 (0.7212) | 0.7839 (0.7824) | 2.153 (2.149) | 1.953 (1.95) |
| range_high | >= 3.3 GHz | 6.468 (6.375) | 3.879 (3.82) | 4.521 (4.451) | 10.82 (10.67) | 9.238 (9.121) |
| band_overlap | >= 20 % | 49.63 (50.87) | 34.61 (36.21) | 51.66 (52.88) | 55.75 (56.69) | 44.04 (45.35) |
| bandwidth | 2.5 to 10 MHz | 2.984..6.96 (2.966..6.903) | 6.231..6.5 (6.144..6.44) | 3.361..6.967 (3.39..7.011) | 2.589..6.88 (2.589..6.857) | 3.009..7.366 (3.024..7.334) |
| peaking | <= 2 dB | 1.299 (1.308) | 1.49 (1.466) | 1.224 (1.221) | 1.695 (1.699) | 1.325 (1.323) |
| jitter | <= 5 ps | 1.655 (1.578) | 2.3 (2.087) | 1.575 (1.878) | 1.163 (1.182) | 1.874 (1.885) |
| jitter_stretch | <= 4 ps | 1.655 | 2.3 | 1.575 | 1.163 | 1.874 |
| cold_start | <= 5 us | 3.848 (3.928) | 7.648 (4.248) | 3.736 (3.848) | 3.472 (3.48) | 3.464 (3.48) |
| ssc_deviation | 0 to 5000 ppm | 216.8..4685 (212.8..4684) | 220.5..4683 (213.8..4683) | 212.4..4686 (215.6..4687) | 211.9..4688 (212..4688) | 212.2..4693 (216..4683) |
| ssc_peak_reduction | >= 12 dB | 17.67 (17.67) | 17.63 (17.65) | 17.66 (17.67) | 17.65 (17.65) | 17.67 (17.66) |
| lock | <= 100 ppm | 7.77 | 3.319 | 25.27 | 5.516 | 5.317 |
| ref_spur | <= -35 dBc | -85.92 | -88.35 | -84.25 | -79.16 | -92.94 |
| power | <= 40 mW | 2.805 |  |  |  |  |
| step_peak | <= 20 % | 0.3163 (1.174) | 0.1875 |  |  |  |
| step_settle | <= 20 % | 26.09 (6.78) | 11.76 |  |  |  |
| frac_lock | <= 100 ppm | 15.79 |  |  |  |  |
| logic | <= 0 | 0 |  |  |  |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  |
| r1_polarity | >= 0.5 MHz | 5.662 |  |  |  |  |
| r11_samp_ns | >= 0.5 ns | 1.582 (1.596) | 2.3 (2.316) | 1.516 (1.53) | 1.014 (1.022) | 1.556 (1.566) |
| r11_samp_clear | <= 0 ps | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| r12_zero_lsb | <= 1 LSB | 1.309 | 1.682 | 1.217 | 1.672 | 1.428 |

Not met, and on `signoff/pending` with the reason: cold start at ss_hot at ratio 26.4, the
step comparison's settling at tt, the CDAC's zero code (r12) at every corner. The step bench
runs outside the whole sign-off (`signoff sim benches/step.toml step --corner CORNER`),
because at ff_cold its run alone takes about 100 minutes; it has no figure at ff_cold yet. Not built yet: the duty bench, the
OpenROAD flow of the logic, three of the four planted faults and the datasheet. The lock
transient at tt (integer and fractional, the CDAC on and off): `doc/plots/lock.png`
(benches/plot_lock.py from the loop and frac runs of the same whole run); with the canceller
the fractional loop's vtune ripple is 0.79 mV against 8.84 mV at the CDAC's zero code (frac
bench). The ring's bands at tt: `doc/plots/tuning_tt.png` (benches/plot_tuning.py).

## On a fresh machine

```
make          # netlist and draw the loop, run every bench at tt, write doc/results.md
make test     # pytest, the RTL benches, then the whole sign-off (signoff run), the gate
```

`make` needs `xvfb-run` (Debian packages xvfb and xauth) to draw the schematic. `.ci/run`
installs what the project uses (pip: numpy, scipy, matplotlib, pytest, cocotb 2; apt: make,
patch, xvfb, xauth where missing), runs `make test` and prints `signoff/pending`. Other
targets: `make blocks` (the block benches at the five corners, doc/blocks_measured.md),
`make model-example` and `make model-study` (the model on its example parameters).

## Sign-off

The project needs the machine's `signoff` command (`signoff help`). It is the project's
sign-off, and the project writes no check of its own in its place. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means every failure
is on `signoff/pending`. The locked limits are `signoff/sabspread.limits.toml` (never edited
here); `signoff/sabspread.toml` adds the cells, the benches and the project's own rows that
answer the design review (doc/design_review.rst).

## Simulation time (design review R10)

The closed loop has 334 transistors. Minutes of each run in the whole `signoff run` of commit
84b3f68 (wall time on 8 cores, from its run folders' file times by benches/runtimes.py; wire
loads x1 / x2). From 55 minutes on, four more step runs shared the machine, and the run was
stopped at about 95 minutes, so the x2 loop runs are cut short and the step runs at tt and ss_hot
ended in the bench fault named above (the ff_cold step run was stopped with the whole run):

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frac | 51 / 1 |  |  |  |  |
| logic | 5 |  |  |  |  |
| loop | 24 / 32 | 23 / 32 | 24 / 32 | 82 / 25 | 36 / 23 |
| model | 10 / 14 | 10 / 13 | 10 / 13 | 15 / 16 | 10 / 15 |
| osc | 5 / 7 | 5 / 7 | 5 / 6 | 14 / 6 | 5 / 6 |
| step | 40 / 13 | 32 |  | 73 |  |

The loop runs here are 0.7 us; the integer loop run is now 0.6 us. The step bench took about
40 minutes a corner at tt and ss_hot and needs about 100 at ff_cold, where the loop decks need
a tight charge tolerance, so it now runs outside the whole sign-off. The signoff command starts every doubled-wire-load run after the
x1 runs, so the ff_cold loop run with wire loads x2 ends the whole run. Each closed-loop run
starts near lock (band and vtune from the ring's measured curve, refined near the estimate),
because a 0.6 us run already costs 20-70 minutes of one core.

