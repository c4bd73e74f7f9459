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

The figures below come from the whole `signoff run` of commit 65392b8 (`.ci/run` in a clean
clone with an empty HOME, 2026-12-21 from 12:13 UTC), read at 14:21 UTC while it still ran, and
from the model bench at ff_cold in `signoff sim` of commit c72ca74, which fixed the pulsed pump
deck whose operating point had failed at ff_cold in that run. Each cell is the value nearest
the limit at that corner, with wire loads doubled in brackets (those rows are reported, not
gated). A blank bracket or row had not finished when the run was read: the frac, samp_timing
and cdac_charge runs, the doubled-wire loop runs and part of the doubled-wire model runs. Their
circuits are those of the whole run of b882753, which gave frac_lock 15.7 ppm, r11_samp_ns
1.01 ns or more, r11_samp_clear 0 ps and r12_zero_lsb 1.22-1.68 LSB. The table is made by
benches/summary.py from the run folders, and every figure is listed with its run in
doc/results.md. The bandwidth to ssc rows and r18 come from the phase-domain model fitted at
the corner (model bench), the others from transistor schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.212 (1.21) | 0.7225 (0.7212) | 0.7839 (0.7824) | 2.153 (2.149) | 1.953 (1.95) |
| range_high | >= 3.3 GHz | 6.468 (6.375) | 3.879 (3.82) | 4.521 (4.451) | 10.82 (10.67) | 9.238 (9.121) |
| band_overlap | >= 20 % | 49.63 (50.87) | 34.61 (36.21) | 51.66 (52.88) | 55.75 (56.69) | 44.04 (45.35) |
| bandwidth | 2.5 to 10 MHz | 4.255..5.57 (3.866..5.144) | 5.059..5.809 | 3.544..6.503 | 4.078..6.241 | 3.483..5.433 (3.519..5.192) |
| peaking | <= 2 dB | 1.049 (1.112) | 1.185 | 1.185 | 1.244 | 1.21 (1.204) |
| jitter | <= 5 ps | 2.293 (2.259) | 3.297 | 1.917 | 1.791 | 3.266 (3.166) |
| jitter_stretch | <= 4 ps | 2.293 | 3.297 | 1.917 | 1.791 | 3.266 |
| cold_start | <= 5 us | 3.864 (3.864) | 4.28 | 3.824 | 3.584 | 3.6 (3.584) |
| ssc_deviation | 0 to 5000 ppm | 213.6..4683 (213.9..4685) | 215.7..4704 | 216.7..4687 | 205.1..4696 | 211.1..4697 (204.5..4710) |
| ssc_peak_reduction | >= 12 dB | 17.64 (17.62) | 17.8 | 17.66 | 17.63 | 17.63 (17.72) |
| lock | <= 100 ppm | 10.04 | 15.34 | 37.68 | 9.245 | 15.22 |
| ref_spur | <= -35 dBc | -85.69 | -87.94 | -84.87 | -80.31 | -93.51 |
| power | <= 40 mW | 2.956 |  |  |  |  |
| logic | <= 0 | 0 |  |  |  |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  |
| r1_polarity | >= 0.5 MHz | 5.794 |  |  |  |  |
| r18_dac_inl_jitter | <= 1 ps | 1.755 | 2.439 | 1.58 | 1.437 | 2.486 |

The step comparison (rows step_peak and step_settle) runs outside the whole sign-off
(`signoff sim benches/step.toml step --corner CORNER`, doc/model.md), because its two
closed-loop runs a corner take 35 (tt) to 65 minutes (ff_cold). In its runs of commits 36ef27f
and 4615791 the peak error is 0.67 % at tt (0.63 % with wire loads x2), 7.85 % at ss_hot and
1.04 % at ff_cold, and the settling error 12.1 % at tt (12.5 %), 38.7 % at ss_hot and 6.67 % at
ff_cold.

Not met, and on `signoff/pending` with the reason: the step comparison's settling at ss_hot,
the CDAC's zero code (r12) at every corner, and the share of the CDAC's bow in the jitter
(r18_dac_inl_jitter, 1.4-2.5 ps against 1 ps: the model now takes the DAC's measured curve,
the DAC itself is not linear yet). The step rows and the band-search race (r16_race_errors,
met at every corner in its own runs) stay open because their benches run outside the whole
run, for its time. The fractional loop with wire loads x2 (a reported row) stops at a reference
source edge and gives no figure. Not built yet: the duty bench, the sampler's threshold trim,
the OpenROAD flow of the logic, two of the four planted faults and the datasheet. The lock transient at tt
(integer and fractional, the CDAC on and off): `doc/plots/lock.png` (benches/plot_lock.py from
the loop and frac runs of the whole run of commit 84b3f68). The ring's bands at tt:
`doc/plots/tuning_tt.png` (benches/plot_tuning.py).

## On a fresh machine

```
make          # netlist and draw the loop, run every bench at tt, write build/results.md
make test     # pytest, the RTL benches, then the whole sign-off (signoff run), the gate
```

`make` writes its tt table to build/results.md, lists every missed row and every bench that could not run, and fails only for the second; doc/results.md keeps the record of the last whole sign-off run. `make` needs `xvfb-run` (Debian packages xvfb and xauth) to draw the schematic. `.ci/run`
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

The closed loop has 353 transistors. Minutes of each run in the whole `signoff run` of commit
65392b8 up to 14:21 UTC (wall time on 8 cores of 2.0 GHz, from its run folders' file times by
benches/runtimes.py; wire loads x1 / x2). The doubled-wire loop runs and the race runs were
still going then, so their minutes are the time so far; the race bench now runs outside the
whole run (benches/race.toml).

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frac | 90 / 9 |  |  |  |  |
| logic | 10 |  |  |  |  |
| loop | 46 / 28 | 44 / 28 | 47 / 28 | 91 / 26 | 63 / 24 |
| model | 26 / 29 | 26 / 27 | 28 / 27 | 34 / 23 | 30 / 30 |
| osc | 10 / 11 | 10 / 12 | 10 / 11 | 29 / 13 | 11 / 11 |
| polarity | 3 |  |  |  |  |
| race | 4 | 1 |  |  |  |

The integer loop run is 0.6 us. Every run here took about twice its minutes in the whole run of
b882753 (loop at tt 46 against 22, osc 10 against 6), and the ff_cold loop run 91 against 34,
so on these cores the whole run exceeds its 100 minutes and comes near CI's 120; the ten
closed-loop runs are most of it. Each closed-loop run starts near lock (band
and vtune from the ring's measured curve, refined near the estimate), because a 0.6 us run
already costs 20-35 minutes of one core.
