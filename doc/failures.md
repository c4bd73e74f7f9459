# Design failures

Each design failure met while building sabspread: what was seen, its cause, and the fix. Newest
last. A failure that is not fixed yet says so and points to its row in signoff/pending.

## Blocks (first cut, first slimming)

- **Pump error amplifier out of range.** A single-output complementary OTA in the pump's
  replica loop had an output range that followed node A, so its output device went into triode
  at the window ends (8-40 % up/dn mismatch). Fixed in the first cut by folding the pairs into
  mirrors; the replica loop was later removed to fit the device budget (next item).
- **Transistor loop too slow.** The first-cut blocks came to about 420 devices; a 30 ns tt run
  of the closed loop took 95 s (12.6 ms a time point), so one 0.7 us run would take about
  40 minutes and the ten loop runs of CI could not fit. Cause: replica-bias pump (47 devices),
  composite-source CDAC (70), static divider cells (35 each). Fix: the blocks were redrawn lean
  (pump 20, PFD 32, sampler 15, CDAC and divider cells slimmed; see the blocks' headers).
- **Pump match lost without the replica loop.** The 20-device pump matches up and down within
  2.5 % over node A 0.25-0.45 V at tt but 6.7 % at ss_hot and about 7 % at the window ends
  (cp_match). Cause: the mirrors' output conductance, no longer servoed. Not fixed: the plan's
  3 % budget over the whole window needs a replica loop or a cascode bias line; it bears on the
  spur and the jitter budget (pump mismatch folding) and is a model-time item.
- **PFD reset delay spread.** Gate delay moves about 2.1-2.5x from ff_cold to ss_hot, so the
  plan's 40-80 ps reset window cannot hold at both ends (41 ps at ff_cold, 103 ps at ss_hot).
  Not fixed; the longer pulse at ss_hot costs only pump noise and is within the CDAC window.
- **PFD forgot fb.** In the first closed-loop run the ring ran fast but vtune fell. The slimmed
  PFD cell kept its state only while its clock was high (y = NAND(clk, x)); fb is a pulse about
  one ring period wide, so the fb side reset itself 0.3 ns after the edge and the following
  reference edge read as "ring slow". The open-loop pump bench had used a 50 % fb and did not
  show it. Fix: each cell holds its output low through a keeper gated by its own output until
  reset, and the precharge goes through a series PMOS gated by reset (32 devices).
- **PFD active-low outputs straight from the flops** switched the two steering pairs in opposite
  orders: -20 ps zero-charge offset. Fix: dn and dnb from two inverters (offset about +5 ps).
- **Sampler hysteresis.** The first TSPC sampler decided 1-5 ps differently depending on its
  previous decision (charge left under the last clocked device, an unclocked keeper). Fix:
  clocked device on top, clocked keeper.
- **CDAC sources drifted with node A.** Single 20 nm current sources gave 2.5 LSB of charge at
  the zero code and 3.3 LSB of nonlinearity at vdd - 0.2 V. Fixed in the first cut with stacked
  sources; the charge at the zero code still moves about 2.5 LSB over node A's window (steering
  edges and source headroom).
- **CDAC latch metastable at the operating point.** The pulse latch settles in its middle at
  DC at tt, ss_hot and ff_hot and resolves within 1 ns of transient. Not a fault in the loop
  (the first reference edge comes later); noted for benches that start from .ic.
- **Divider cell false edges.** A TSPC input stage with the clock PMOS at the supply end let
  the stack's charge (with its 0.15 fF wire loads) lift the input node while the clock was high;
  cell 4 captured a false 1. Fix: the clock PMOS next to the output node in every input stage,
  and an NMOS that empties the M-q stack node while M = 0.
- **Retimer edge.** The tap-to-modout delay is 13-46 ps over corners, so sampling on the rising
  tap edge leaves under 12 % of a period (R6). Fix: sel = 1 (falling edge) is used by the
  benches (>= 39 % margin at every corner and wire load); the logic that sets sel is not built.
- **CML tail squeezed.** The first CML cut gave 247 mV at ss_cold (tail in triode). Fix: wide
  slvt pair, about 0.6 mA, 680 Ohm loads.
- **Ring frequency at the rail far above plan.** The fastest band at vtune = 0 runs 4.0-11.0 GHz
  over corners, not the planned ~4.6 GHz, so R4 asks up to 13.2 GHz of divider cell 1; the
  chain meets it (divchain).

## Logic

- **Co-simulation could pass unloaded.** A wrong .vvp path makes ngspice warn, exit 0 and hold
  the d_cosim outputs at 0. Fix: absolute paths, the file checked before the run, and the log
  checked for "Unable to open input file" and "mismatched XSPICE" (benches/lib/closedloop.py).
- **Wrong-edge crossing unseen.** With ideal fixed-phase clocks, taking the CDAC code on the
  wrong reference edge passed. Fix: the RTL bench moves fb -800..+800 ps around ref.

## Behavioural loop

- **Stand-in flops without regeneration.** The first stand-in PFD re-set while fb was still high
  and the divider stand-ins lost fb edges (47-56 tap cycles between fb edges instead of 24).
  Fix in progress: the digital stand-ins are rebuilt from XSPICE digital primitives with ps
  delays.

## Closed-loop bring-up

- **Loop run stalled in the bias block.** A 300 ns tt run stopped at 255 ns with "timestep too
  small" at the beta multiplier's NMOS mirror gate: the pump's and CDAC's mirror drains kick
  that gate every cycle and it had only gate and wire capacitance. Fix: 1 pF decaps on the NMOS
  mirror gate (to vss) and the PMOS mirror gate (to vdd) in blocks/bias.sp.
- **PFD state at the operating point.** With cells that hold their state, the operating point
  can settle with one cell already set; the open-loop polarity bench then read a 100 ps lead as
  a 7.9 ns lag (the ring slowed). Fix: the benches start the PFD idle (.ic on its precharge
  nodes and outputs); the ring runs 8 ns before the first reference edge so the start window is
  past its kick.
- **RTL outputs before its reset.** In the first fractional run the second division after the
  divider's reset was eight periods short: the RTL's registers start unknown and d_cosim passed
  them as 0 (p = 0, ratio 16) until its synchronous reset had been clocked. Fix in the bench:
  the RTL's reset is held for two fb and two reference edges and, until it falls, each of its
  outputs is held at its reset value (p = n_int - 16, d = 32). The logic's own reset sequencing
  is part of `seq`, not built yet.
- **Co-simulation stalls at 6 ps steps.** A fractional run stopped with "timestep too small" at
  fb (and once at a CDAC code source) with 6 ps steps; at 4 ps the same runs finished. The frac
  runs use 4 ps, the integer runs 5 ps.
- **First fb edge against the reference.** The divider's first edge after its reset comes
  16 ring periods after the reset falls, not 24: the bench's first reference edge is placed
  there (15.95 periods with the slimmed chain, from a 30 ns tt run), so the loop starts with
  under 20 ps of phase error.
- **Timestep too small in the loop.** The first whole `signoff run` stopped the tt, ff_hot and
  ff_cold (doubled wires) loop runs at 87-351 ns with "timestep too small" at the bias block's
  NMOS mirror gate, with 5 ps steps and its 1 pF decap. Reruns of the ff_cold case to 95 ns:
  the same deck stopped at 87 ns; gear integration at 63 ns; without the decaps or with 10 pF
  decaps at 7 ns (just after the first reference edge); trap damping xmu = 0.3 at 23 ns; with
  4 ps steps it ran through. Cause not found beyond the step: a numerical stall of the kit's
  BSIM-CMG at the reference-edge switching, not a circuit fault. Fix: 4 ps steps for every
  closed-loop run.
- **Ring curves at ff_cold.** The loop bench's ring-curve runs stopped at ff_cold with
  "timestep too small" at the ring's supply node on the fast bands (2-3 ps steps); 1.5 ps ran.
  Fix: ringcurve.py reruns a stalled deck with the step halved, twice at most.
- **osc bench without its bias block.** The ring's loop loads include the CML, whose bias comes
  from the bias block; the first configuration gave the osc bench only vco, divider cell,
  retimer and CML, so ringcurve.py would refuse the run. Seen by reading the configuration
  after the first whole run had been stopped (its osc runs had not reported yet). Fix: bias
  added to the bench's cells.

## First whole run (loop rows)

- **tt lock 182 ppm.** The loop bench predicted vtune 0.3072 V from the ring's curve (three
  points across the window, linear between them) where the loop settled at 0.3127 V: the
  curve bends (|Kvco| 0.8-2.4 GHz/V over the window), so the start was about 9 MHz off, the
  phase swung to -125 ps and the zero's slow tail (R1 C1 = 210 ns) was still moving it by about
  90 ps over the judged 0.5 us. Not fixed yet (`loop_start` on signoff/pending): measure the
  chosen band at points close to the first estimate.
- **ss_cold: vtune never moves.** fb slid against ref by 71 ps a cycle with vtune constant. The
  polarity deck, run once at ss_cold outside CI, showed the PFD and pump pulsing but the CDAC's samp
  staying at 0, so node A never reaches the hold capacitor: the slimmed CDAC's timing chain
  (ratioed stages with resistor loads) does not fire at ss_cold, the one corner its designer
  had not run. Not fixed yet (`cdac_samp`).
- **ff_cold and ff_hot stop.** With 4 ps steps the loop runs still stopped with "timestep too
  small" (ff_cold at 7.3 ns, ff_hot at 55 ns). In a rerun of the ff_cold deck the tap showed
  no edge until about 7.1 ns (the ring was started by .ic on ringp and ringn, the tap held at 0
  for the operating point) and the stop came at its first edges; the ring bench starts its
  ring with a short current kick instead. Not fixed yet (`loop_start`).

## CDAC sample pulse and zero code (design review R11, R12)

- **samp never rose at ss_cold.** The slimmed CDAC timed its pulse and samp with ratioed gates
  (a series PMOS chain against a 1-fin pull-down, window thresholds from a 1-fin PMOS against
  100 kOhm) and reset its ramp through a 6 fF / 12 kOhm differentiator from the PFD's 1-fin win
  gate. It had been run only at tt, ss_hot and ff_cold, from an ideal win and with samp unloaded.
  Fix: a static latch set by win and cleared, once win is low, by an inverter on a current ramp
  (the DAC pulse), and a static one-shot on a second ramp started by the latch's fall (samp),
  buffered for the filter's switch. samp_timing drives win from the real PFD with the filter on
  samp.
- **Singular matrix in the latch.** The first cut of the new latch had the bodies of its series
  PMOS on vdd, and cdac_charge stopped in the operating point at ss_cold (singular matrix at a
  series device). Fix: the series PMOS have their bodies on their own source, as the pump's
  stacked devices do.
- **samp rose into the DAC current's tail.** With samp taken straight from the latch, samp rose
  15-20 ps before the d = 63 current had fallen below half its level (samp_timing tt). Fix: a
  16-fin shunt on nref and samp started from the latch through a slow inverter with 1 fF; the
  overlap is 0 ps at tt and ff_cold.
- **Zero-code trim after the stacks.** A DC sweep of the stacked mirrors centred code 32 within
  about 0.5 LSB with the sink at 32 units, but the transient gave -1.6 / -2.3 / -2.8 LSB at tt
  (node A at 0.15 V, vmid, vdd - 0.2 V): the stacks' inner nodes and the larger gate area on
  nref add switching charge to the sink side. The sink was trimmed to 30.5 units (cdac_charge).
- **Pulse width varied from cycle to cycle at ss_hot.** The ramp's reset device was gated by the
  samp ramp itself, which rises slowly, so at ss_hot the reset lost to the 10 uA ramp current
  for much of the cycle and the next pulse started from a charged ramp: pulses of 1.15-1.75 ns
  and 7.7-8.2 LSB of memory between repeated codes (cdac_charge ss_hot). Fix: the reset is gated
  by a full-swing copy of samp's end (one inverter); the pulse is 1.58 ns and the memory
  0.43-0.46 LSB at ss_hot.
- **One-shot widths under mismatch.** With a threshold offset of 35 mV / sqrt(nfin) on every
  device, timers built as ramps from mirrored currents moved by 2x and more: samp 0.78 and
  0.62 ns against 1.2 ns nominal at tt (seeds 11 and 23, 4-fin ramp sources), and at ss_cold,
  with 16-fin sources, pulses of 0.16-6.6 ns and samp overlapping the next pulse by 166 ps
  (seed 23). The mirrors off the CDAC's reference run deep in weak inversion, where a few mV of
  offset is tens of percent of current, most of all in the cold. Fix: both timers are RC
  (ideal R and C, +-20 % over corners) charged from full-swing gates and read by 4-fin
  inverters; seed 11 at ss_cold then gives samp 2.9 ns and pulses of 1.8 ns, near nominal.
- **Operating point lost with the RC timers.** Charged from l and lb, the timer resistors
  closed the latch on itself at DC, and the operating point failed (all nodes NaN after gmin and
  source stepping) in the tt loop deck and in samp_timing at ss_cold, seed 23. Fix: both
  resistors are tied to vdd and the timers are emptied by the full-swing gates, as the current
  ramps were; the tt loop deck's operating point then converges by source stepping.
- **samp_timing stalls.** Its deck stopped with "timestep too small" at 5 ps steps (bias block
  mirror gate, ff_cold, seed 11), and with 4 ps every run at tt and ss_cold stopped at 42.0 ns
  (the branch of a gain-bit source). Fix: the runs start at 2 ps, and a stalled run is rerun
  with the largest step halved, twice at most.
- **PFD stuck under mismatch.** In samp_timing at tt with seed 11, the cycle where fb leads by
  1 ns left the fb-side cell set: rst rose only to about 0.5 V for some 30 ps, cleared the ref
  side and left the fb side's x node at 0.3 V, from where it recovered, so dn stayed high until
  the next reference edge, win was high for a whole cycle and no sample came (samp_high_ns 0).
  The same seed ran clean at ff_cold. The PFD's reset ends as soon as either side clears, so a
  slow clear device on one side loses the race. Not fixed in the PFD yet.
- **Zero code off at the fast corners.** With the stacked sources and the sink at 30.5 units,
  the charge at code 32 (node A at 0.15 V / vmid / vdd - 0.2 V) is +0.26 / -0.41 / -0.95 LSB
  at tt, +1.46 / +0.30 / -0.63 at ss_hot, -0.35 / -0.73 / -1.05 at ss_cold, -0.79 / -1.32 /
  -1.79 at ff_cold and +1.97 / +0.67 / -0.32 at ff_hot (cdac_charge). The slope over the window is down from about 14 LSB to 1-2.3
  LSB, but the balance between the code-sum mirror and the sink moves by about 1.5 LSB between
  corners, and one sink fin moves it by about 0.7 LSB. Not met yet.
- **samp ran into the preset cycle of cdac_charge.** At ss_hot samp lasts about 4 ns, so after
  the bench's 3 ns win it ended 7.15 ns after the win rise, past the bench's preset edge 1 ns
  before the next cycle, and the bench saw no fall. Fix: the bench raises preset 0.5 ns before
  its cycle and looks for samp's edges up to 0.6 ns before the next one.
- **samp too long at ss_hot.** With both RC timers slowest at ss_hot (rfac and cfac 1.2), the
  DAC pulse is 2.4 ns and samp 4.0 ns, so the pulse, samp and the timer reset fill about 7 of
  the 8 ns. In samp_timing at ss_hot, samp overlapped the next win by 128 ps where fb went from
  1 ns to 3 ns ahead (nominal), and with seed 23 the timers started charged and the pulses ran
  on (samp_high_ns 0, overlap 162 ps). Not fixed yet: the next step is a shorter samp (about
  2.4 ns at ss_hot, 1 ns at ff_cold).
