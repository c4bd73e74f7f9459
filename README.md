# sabspread

sabspread is the spread-spectrum transmit clock generator of a 6 Gb/s SATA PHY: a fractional-N
charge-pump PLL on ASAP7 at 0.7 V. A banded three-stage pseudo-differential ring runs at
3.0 GHz (half the line rate) and clocks a half-rate serializer on both edges through a CML
buffer; a MASH 1-1-1 modulator steps a four-cell 2/3 divider chain and a 6-bit charge-domain
DAC beside the pump cancels its quantization noise. Pre-layout, on the kit's predictive models,
with ideal resistors and capacitors (+-20 % over corners) and stated wire loads.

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
      └──►│ logic (SystemVerilog): mash111, residue ├─────────────────────┘
          │ (built); seq, band_search, lock_det,    │  band[4:0], sel ──► vco, retime
          │ regs, tri_gen, lms (not built yet)      │  bias (beta multiplier, start-up) ──► all
          └─────────────────────────────────────────┘
```

Blocks (one hand-written SPICE subcircuit each in `blocks/`, ports in doc/interfaces.md), the
loop drawn in xschem (`xschem/sabspread.sch`), the fractional path in `rtl/`, benches in
`benches/`, the sign-off configuration in `signoff/`.

## Results

Figures from the first whole `signoff run` of this design (`.ci/run` in a clean clone of commit
"Robust closed-loop and ring-curve runs", 2026-12-20, 77 minutes on 8 cores; its planted fault
`cp_polarity_swap` was caught); `doc/results.md` lists every
figure with its run, written by benches/results.py. Rows of the model, duty, step and flow
benches are not built yet and stand on `signoff/pending`.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|
| range_low, osc.fmin_ghz (<= 2.5 GHz) | 1.212 | 0.723 | 0.784 | 2.153 | 1.953 | met |
| range_high, osc.fmax_ghz (>= 3.3 GHz) | 6.468 | 3.879 | 4.521 | 10.821 | 9.238 | met |
| band_overlap, osc.overlap_pct, least pair (>= 20 %) | 49.6 | 34.6 | 51.7 | 55.8 | 44.0 | met |
| lock, loop.lock_ppm (<= 100 ppm) | 182 | 70.3 | 9086 | stopped | stopped | unmet: pending |
| ref_spur, loop.ref_spur_dbc (<= -35 dBc) | -86.4 | -85.1 | -115.1 | stopped | stopped | pending (ff runs stop) |
| power, loop.power_mw (<= 40 mW, tt) | 2.79 | | | | | met |
| frac_lock, frac.lock_ppm (<= 100 ppm, tt) | no value | | | | | pending: the cancelling run locked (48.5 ppm, measured from its waveform in a one-off command), its CDAC-off companion run stopped (timestep too small) |
| r1_polarity, polarity.ring_df_mhz (>= 0.5 MHz, tt; project row, R1) | 5.66 | | | | | met |
| logic, logic.failures (0) | 0 | | | | | met |
| mash_bit_exact, logic.mash_mismatches (0) | 0 | | | | | met |

"stopped": ngspice stopped the run with "timestep too small" before a figure (doc/failures.md).
At tt the integer loop's lock error comes from its start (vtune predicted 5.5 mV off); ss_cold
runs open loop because the CDAC makes no sample pulse there. Both are on `signoff/pending`
(`loop_start`, `cdac_samp`) with the rows they hold back. The lock transient at tt and ss_hot:
`doc/plots/lock.png` (benches/plot_lock.py); the ring's bands at tt: `doc/plots/tuning_tt.png`
(benches/plot_tuning.py).

With every wire load doubled (the `*_wl2` rows, reported, not gated) the ring's range and
overlap hold (fmin 0.72-2.15 GHz, fmax 3.82-10.67 GHz, least overlap 36.2 %), but the integer
loop did not lock where it ran: tt 4625 ppm (fb slipped a whole ring period against ref),
ss_hot 16,500 ppm (vtune at 0.21 V), ss_cold 9380 ppm (the CDAC's missing sample pulse); the
cause at tt and ss_hot is not found yet (pending `loop_start`).

Rows not met or not built are on `signoff/pending` with their reasons; `.ci/run` prints it.

## On a fresh machine

```
make          # netlist the loop, run the tt benches (osc, loop, frac, logic), write doc/results.md
make test     # pytest, the RTL bench, then the whole sign-off: signoff run signoff/sabspread.toml
make model-example   # the phase-domain model's figures on the example tt parameters (doc/model.md)
```

`.ci/run` installs what the project uses (pip: numpy, scipy, matplotlib, pytest; apt: make,
patch where missing), runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`); it is the project's
sign-off, and the project writes no check of its own in its place. Its last line is the verdict:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means every failure is on
`signoff/pending`. The locked limits are `signoff/sabspread.limits.toml` (never edited here);
`signoff/sabspread.toml` adds the cells and the benches.

## Simulation time (design review R10)

Measured with `make speed` (benches/speed.py: the loop deck at ratio 24, tt, 100 ns from the
near-locked start, largest step 5 ps at the time), run on this 8-core machine while a whole
`signoff run` used the other cores: 296 transistors in the loop, 20,159 time points in 246 s,
12.2 ms a time point (about 41 us per transistor per point, as the kit's BSIM-CMG costs here).
That projected 29 minutes for the loop bench's 0.7 us and 41 minutes for frac's 1 us, plus the
ring-curve runs that pick the band (about 5 minutes). The closed-loop runs have since moved to
4 ps steps (doc/failures.md, "Timestep too small in the loop"), about a fifth more points;
the benches' `minutes` in signoff/sabspread.toml are set above those figures (loop 80, frac 100:
the frac bench runs its 1 us and 0.45 us decks side by side). An unloaded 30 ns run at tt took
55 s (9.1 ms a point) during the loop's bring-up.

The first whole `.ci/run` in a clean clone took 77 minutes on 8 cores (10 loop runs, 2 frac
runs of two decks each, 10 osc runs, polarity with its planted fault, the logic benches).

The first-cut blocks came to about 420 transistors (12.6 ms a point unloaded), which would
have put one loop run near 40 minutes and CI past its time; the blocks were redrawn lean
(doc/failures.md, "Transistor loop too slow").
