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

The figures below come from the whole `signoff run` of commit 954b044 (`.ci/run` in a clean
clone with an empty HOME, 2026-12-21, 17:56 to 19:46 UTC, verdict `SIGNOFF OPEN`: every failed
item is on `signoff/pending`). Each cell is the value nearest the limit at that corner, with
wire loads doubled in brackets (those rows are reported, not gated). The table is made by
benches/summary.py from the run's folders, and every figure is listed with its run in
doc/results.md. The bandwidth to ssc rows and r18 come from the phase-domain model fitted at
the corner (model bench), the others from transistor schematics. In that run the fit's pulsed
pump deck ran at a 2 ps largest step; with it the model bench failed with doubled wires at
ss_hot and ss_cold, so the model's doubled-wire rows are blank here, and the deck is back at
its 1 ps (doc/failures.md). The commits after 954b044 also run the loop benches' local ring
points for 24 ns (as documented; they had been stretched by the band's time scale), the
fractional settling run for 0.8 us in place of 1.0 us, and the reset bench at the logic's
full output width; no whole run of them has been made. In `signoff sim` runs of commit 765d30c
(each with its doubled-wire twin) the loop gave lock_ppm 6.63 (11.7) at ff_cold and 10.2
(25.8) at ss_cold, frac_lock 18.0 (30.9) at tt, and tr_count and tr_sign 0 in every run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.212 (1.21) | 0.7225 (0.7212) | 0.7839 (0.7824) | 2.153 (2.149) | 1.953 (1.95) |
| range_high | >= 3.3 GHz | 6.468 (6.375) | 3.879 (3.82) | 4.521 (4.451) | 10.81 (10.67) | 9.238 (9.121) |
| band_overlap | >= 20 % | 49.63 (50.87) | 34.61 (36.21) | 51.66 (52.88) | 55.63 (56.69) | 44.04 (45.35) |
| bandwidth | 2.5 to 10 MHz | 4.255..5.569 | 5.058..5.808 | 3.547..6.509 | 4.076..6.238 | 3.482..5.431 |
| peaking | <= 2 dB | 1.05 | 1.185 | 1.185 | 1.245 | 1.21 |
| jitter | <= 5 ps | 2.514 | 3.297 | 1.943 | 1.805 | 3.246 |
| jitter_stretch | <= 4 ps | 2.514 | 3.297 | 1.943 | 1.805 | 3.246 |
| cold_start | <= 5 us | 3.864 | 4.28 | 3.824 | 3.584 | 3.6 |
| ssc_deviation | 0 to 5000 ppm | 213.6..4683 | 215.7..4704 | 216.7..4687 | 205.1..4696 | 211.1..4697 |
| ssc_peak_reduction | >= 12 dB | 17.64 | 17.8 | 17.66 | 17.63 | 17.63 |
| lock | <= 100 ppm | 21.68 (12.13) | 20.65 (30.38) | 9.749 (25.46) | 5.814 (11.41) | 9.652 (13.76) |
| ref_spur | <= -35 dBc | -84.73 (-84.1) | -94.33 (-100.9) | -84.11 (-84.63) | -82.4 (-82.43) | -94.42 (-102.6) |
| power | <= 40 mW | 2.953 (2.985) |  |  |  |  |
| frac_lock | <= 100 ppm | 10.91 (13.78) |  |  |  |  |
| logic | <= 0 | 0 |  |  |  |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  |
| tr_count | <= 0 | 0 | 0 | 0 | 0 | 0 |
| tr_sign | <= 0 | 0 | 0 | 0 | 0 | 0 |
| frac_tr_count | <= 0 | 0 |  |  |  |  |
| frac_tr_sign | <= 0 | 0 |  |  |  |  |
| r1_polarity | >= 0.5 MHz | 5.794 |  |  |  |  |
| r11_samp_ns | >= 0.5 ns | 1.582 (1.596) | 2.3 (2.316) | 1.516 (1.53) | 1.014 (1.022) | 1.556 (1.566) |
| r11_samp_clear | <= 0 ps | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| r12_zero_lsb | <= 1 LSB | 1.309 | 1.682 | 1.217 | 1.672 | 1.428 |
| r18_dac_inl_jitter | <= 1 ps | 1.825 | 2.439 | 1.605 | 1.412 | 2.405 |

**The closed-loop rows come from the specification's two-run form.** On these 2.0 GHz cores a
0.7 us run of the whole 353-device transistor loop is projected at 38.5 minutes at tt
(`make speed`: 13.1 ms a time point), and in the whole run of commit 65392b8 the 0.6 us loop
runs took 46 (tt) to 91 minutes (ff_cold), more than CI's 120 minutes allow for ten of them.
The specification lets two runs stand in where a closed-loop run would take over 30 minutes a
corner, and `loop` and `frac` take that form (doc/benches.md): a settling run in which the
ring, CML buffer, divider chain and retimer are one behavioural block, fitted to the ring's
measured points at the corner's lock point (local slope and the band's curvature), with the
PFD, sampler, pump, CDAC, filter and bias as transistors; and ten reference cycles of the whole
transistor loop, started with the reference 100 ps late, which show one fb edge a cycle, the
modulus's ring cycles in every division (rows `tr_count`, `frac_tr_count`) and a correction
of the right sign (`tr_sign`, `frac_tr_sign`). lock, ref_spur and frac_lock come from the
settling run, power from the transistor run. The specification's Figures section has these
rows from the whole transistor loop, so they stay on `signoff/pending` (closed_loop_form)
although signoff counts them met. The fractional settling run with the CDAC held at code 32
beside the cancelling one (design review R7): vtune ripple 9.68 mV against 0.81 mV cancelling
at tt.

Not met, and on `signoff/pending` with the reason: the CDAC's zero code (r12) at every corner,
the share of the CDAC's bow in the jitter (r18_dac_inl_jitter, 1.4-2.4 ps against 1 ps: the
model takes the DAC's measured curve, the DAC itself is not linear yet), and the step
comparison's settling at ss_hot in its last judged run. The step rows and the band-search race
(r16_race_errors, met at every corner in its own runs) stay open because their benches run
outside the whole run, for its time (`signoff sim benches/step.toml step`, `signoff sim
benches/race.toml race`); the step rows' last runs are in doc/model.md. Not built yet: the duty
bench, the sampler's threshold trim, the OpenROAD flow of the logic, two of the four planted
faults and the datasheet. The settling runs at tt (integer and fractional) of the whole run
of commit 954b044: `doc/plots/lock.png` (benches/plot_lock.py; `make plots` draws it from a
`make` run's folders, with the CDAC-off run as well). The ring's bands at tt:
`doc/plots/tuning_tt.png` (benches/plot_tuning.py).

## On a fresh machine

```
make          # netlist and draw the loop, run every bench at tt, write build/results.md
make test     # pytest and the RTL benches beside the whole sign-off (signoff run), the gate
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

Minutes of each bench run in the whole `signoff run` of commit 954b044 (wall time on 8 cores of
2.0 GHz, from its run folders' file times by benches/runtimes.py; wire loads x1 / x2). The run
took 110 minutes from `.ci/run`'s start to its end: the sign-off's spec checks 105 minutes
(about 770 minutes of one core) and its two planted faults 4.5, with pytest and the RTL benches
beside them.

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cdac_charge | 4 | 3 | 4 | 3 | 3 |
| frac | 40 / 36 |  |  |  |  |
| logic | 9 |  |  |  |  |
| loop | 17 / 15 | 16 / 14 | 16 / 19 | 32 / 26 | 20 / 24 |
| model | 26 / 24 | 25 / 22 | 26 / 22 | 43 / 28 | 28 / 26 |
| osc | 11 / 10 | 11 / 12 | 11 / 11 | 17 / 12 | 11 / 11 |
| polarity | 3 |  |  |  |  |
| samp_timing | 7 / 9 | 9 / 7 | 9 / 8 | 10 / 6 | 10 / 7 |

A loop or frac bench run holds two or three ngspice processes at once (the settling run, the
transistor run and, in frac, the CDAC-off run). signoff queues the doubled-wire runs after
every x1 run, so the doubled-wire frac run, 36 minutes from 19:06, ended the spec checks; the
ff_cold loop runs (32 and 26 minutes) spent 20 and 9 minutes on the ring points that place
the start, most of it in the two local points, which ran 96 ns each at band 25. Since that run the local points run
24 ns and the fractional settling run 0.8 us, which by those runs' minutes brings the whole run
near 100 minutes; that estimate has not been run whole. The ff_cold model runs (43 / 28) are
the longest single runs. Each closed-loop run starts near lock (band and vtune from the ring's
measured curve, refined near the estimate), and a 0.7 us run of the whole transistor loop
would take about 38.5 minutes of one core at tt (`make speed`).
