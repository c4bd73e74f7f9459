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
      │                  ▼          │                           └─────────▲───────────┘   └────────┘
      │   ┌─────────────────────────┴───────────────┐  p[3:0], rst        │
      └──►│ logic (SystemVerilog): seq, band_search, ├─────────────────────┘
          │ lock_det, regs, tri_gen, mash111,        │  band[4:0], sel ──► vco, retime
          │ residue, lms                             │  bias (beta multiplier, start-up) ──► all
          └──────────────────────────────────────────┘
```

The blocks are hand-written SPICE subcircuits in `blocks/` (how each works: doc/blocks.md;
ports: doc/interfaces.md). The loop is drawn in xschem (`xschem/sabspread.sch`, picture in
`doc/plots/sabspread_sch.png`), the logic is in `rtl/` (doc/logic.md), the phase-domain model
in `model/` (doc/model.md, fitted per corner by benches/lib/fit.py, doc/fit.md), the benches in
`benches/` and the sign-off configuration in `signoff/`.

## Results

Figures from the last whole `signoff run` (`.ci/run` in a clean clone of commit e31a590,
2026-12-20, 73 minutes on 8 cores, verdict SIGNOFF OPEN with every failure on
`signoff/pending`; its planted fault `cp_polarity_swap` was caught). Each cell is the value
nearest the limit at that corner, with wire loads doubled in brackets (those rows are reported,
not gated); table by benches/summary.py, every figure with its run in doc/results.md. The
bandwidth to ssc rows come from the phase-domain model fitted at the corner (model bench), the
others from transistor schematics. "stopped": ngspice stopped the run with "timestep too small";
"not locked": the run went through but the output was about 7 % fast, so the measurement
refused it.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| range_low | <= 2.5 GHz | 1.212 (1.21) | 0.7225 (0.7212) | 0.7839 (0.7824) | 2.153 (2.149) | 1.953 (1.95) |
| range_high | >= 3.3 GHz | 6.468 (6.375) | 3.879 (3.82) | 4.521 (4.451) | 10.82 (10.67) | 9.238 (9.121) |
| band_overlap | >= 20 % | 49.63 (50.87) | 34.61 (36.21) | 51.66 (52.88) | 55.75 (56.69) | 44.04 (45.35) |
| bandwidth | 2.5 to 10 MHz | 3.106..6.939 (3.089..6.882) | 6.195..6.464 (6.111..6.404) | 3.475..6.95 (3.503..6.995) | 2.803..6.935 (2.804..6.913) | 3.135..7.33 (3.15..7.297) |
| peaking | <= 2 dB | 1.997 (2.009) | 1.819 (1.802) | 1.891 (1.887) | 2.523 (2.528) | 2.042 (2.04) |
| jitter | <= 5 ps | 1.654 (1.614) | 2.384 (2.177) | 1.617 (1.945) | 1.285 (1.291) | 1.943 (1.958) |
| jitter_stretch | <= 4 ps | 1.654 | 2.384 | 1.617 | 1.285 | 1.943 |
| cold_start | <= 5 us | 3.328 (3.408) | 3.768 (3.608) | 3.304 (3.352) | 3.064 (3.072) | 3.104 (3.144) |
| ssc_deviation | 0 to 5000 ppm | 217.5..4683 (217.5..4681) | 215.4..4680 (216.6..4682) | 215..4684 (218..4684) | 213.7..4686 (213.8..4686) | 211.8..4690 (215.5..4685) |
| ssc_peak_reduction | >= 12 dB | 17.6 (17.59) | 17.61 (17.63) | 17.6 (17.6) | 17.58 (17.58) | 17.6 (17.6) |
| lock | <= 100 ppm | 4.494 (5.363) | 11 (8.007) | 26.62 (56.65) | stopped (17.38) | not locked (not locked) |
| ref_spur | <= -35 dBc | -82.88 (-80.8) | -84.93 (-98.07) | -79.71 (-78.42) | stopped (-77.61) | not locked (not locked) |
| power | <= 40 mW | 2.805 (2.836) |  |  |  |  |
| frac_lock | <= 100 ppm | 13.65 |  |  |  |  |
| logic | <= 0 | 0 |  |  |  |  |
| mash_bit_exact | <= 0 | 0 |  |  |  |  |
| r1_polarity | >= 0.5 MHz | 5.256 |  |  |  |  |
| r11_samp_ns | >= 0.5 ns | 0 (0) | 0 (0) | 2.618 (2.644) | 1.748 (1.76) | 0 (0) |
| r11_samp_clear | <= 0 ps | 0 (0) | 162 (210) | 0 (0) | 0 (0) | 106 (126) |
| r12_zero_lsb | <= 1 LSB | 0.9485 | 1.464 | 1.053 | 1.789 | 1.968 |

Not built yet, and on `signoff/pending`: the duty bench, the step comparison, the OpenROAD flow
of the logic, three of the four planted faults and the datasheet. The lock transient at tt
(integer and fractional, the CDAC on and off): `doc/plots/lock.png` (benches/plot_lock.py from
the same run); with the canceller the fractional loop's vtune ripple is 0.73 mV against
9.29 mV at the CDAC's zero code (frac bench). The ring's bands at tt: `doc/plots/tuning_tt.png`
(benches/plot_tuning.py).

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

The closed loop has 317 transistors. Minutes of each run in the last whole `signoff run`
(wall time on 8 busy cores, from its run folders' file times; wire loads x1 / x2):

| bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| loop (0.7 us, 4 ps steps; 3 ps at ff) | 26 / 23 | 25 / 22 | 25 / 22 | 11 (stopped) / 31 | 33 / 30 |
| frac (1 us and 0.45 us side by side) | 39 / 4 (stopped) | | | | |
| model (fit of every block, then the model) | 9 / 10 | 9 / 10 | 9 / 10 | 15 / 10 | 10 / 10 |
| osc | 4 / 6 | 4 / 6 | 4 / 6 | 12 / 6 | 4 / 6 |
| samp_timing | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 |
| cdac_charge | 2 | 2 | 2 | 2 | 2 |
| polarity, logic | 1, 5 | | | | |

The whole `.ci/run` took 73 minutes. Each closed-loop run starts near lock (band and vtune from
the ring's measured curve, refined near the estimate), because a 0.7 us run already costs
20-30 minutes of one core; larger steps than 4 ps stopped the tt run (doc/failures.md).
