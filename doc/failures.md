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
  benches (>= 39 % margin at every corner and wire load). The sequencer now sets sel from the
  retimer's capture output (below, "Retimer capture").
- **CML tail squeezed.** The first CML cut gave 247 mV at ss_cold (tail in triode). Fix: wide
  slvt pair, about 0.6 mA, 680 Ohm loads.
- **Ring frequency at the rail far above plan.** The fastest band at vtune = 0 runs 4.0-11.0 GHz
  over corners, not the planned ~4.6 GHz, so R4 asks up to 13.2 GHz of divider cell 1; the
  chain meets it (divchain).

## Logic

- **Reset test dropped an output bit.** tb_reset.sv declared bb_trim 5 bits wide against the
  logic's 6-bit output (Icarus warned of the padding), so its top bit was never checked for an
  unknown value, and the output vector was declared 81 bits wide for 59 bits of outputs, so the
  bench printed 81. Fix: bb_trim at the port's width and the vector at the outputs' own width.

- **Co-simulation could pass unloaded.** A wrong .vvp path makes ngspice warn, exit 0 and hold
  the d_cosim outputs at 0. Fix: absolute paths, the file checked before the run, and the log
  checked for "Unable to open input file" and "mismatched XSPICE" (benches/lib/closedloop.py).
- **Wrong-edge crossing unseen.** With ideal fixed-phase clocks, taking the CDAC code on the
  wrong reference edge passed. Fix: the RTL bench moves fb -800..+800 ps around ref.
- **Divider word unknown after reset.** `mash111` resets synchronously on fb, and no fb edge
  comes while the divider is held, so its word stayed unknown until the first release. Fix: a
  flop set by div_hold and cleared by the first fb edge resets the modulator and the residue, and
  the top drives `n_int - 16` (plus the lengthening) until then. The reset bench
  (tb/tb_reset.sv) checks every pin from the moment reset is asserted.
- **Search result lost at the hand-over.** The first cut of the band search wrote its result one
  edge after the sequencer latched the band, so the loop would have been released on the sixth
  comparison's band. Found in a reading of the code before its first simulation. Fix: the result is
  written at the sixth decision, three cycles before the search ends.
- **LMS as specified does not converge.** Around the plant (tt example, spread at 3.0 GHz, 6 ps
  sampler offset) the gain word stays at 0 from G_PRESET 0 and at 63 from 1023 for 200 us against
  an ideal of 16.1, and with the CDAC range cut so that calibration cannot succeed it wanders near
  1 instead of railing at 63, so cal_fail never rises (cases lms_from_low, lms_from_high and
  cal_fail of the logic bench, both simulators). Cause: the rule G += MU e[n] sgn(r[n-1]) on
  cycles with abs(r[n]) < 1/64. The ring integrates frequency, so edge n is moved by the
  uncancelled charge of every earlier edge, and the residue is anticorrelated from one edge to the
  next, so on the gated cycles sgn(r[n-1]) carries the wrong sign. The offset loop sums early on
  every cycle, where fb - ref is the residue, so it cannot take out the static phase offset of
  the gated cycles. model/logic.py mirrors the same rule and shows the same behaviour. Not fixed:
  the RTL keeps the rule the model mirrors until a regressor and offset loop are chosen that
  converge in the model (`lms` on signoff/pending); the failing cases stay in the bench.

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

## Model

- **Modulus one division late.** In the first plant the next division's end was computed at the
  ring edge that closed the previous one, before the fb event reached the logic, so every
  modulus took effect one division late. The canceller then worked on the wrong edge and the
  fractional loop wandered instead of settling. Found by correlating e[n] with the residue at
  lags -2..2. Fix: the next division's end is computed only after the fb event has
  been handed out.
- **Sampler pairs slipped by a cycle.** The first sampler paired edges in order of arrival.
  After a cycle slip during acquisition every later pair was one reference period off, and the
  residue flags went to the wrong pair. Fix: a new edge pairs
  with the latest unpaired edge of the other input, as the PFD does. The band search takes its
  decision from the times of edges 32.
- **LMS as specified does not converge.** With the regressor sgn(r[n-1]) and the sampler offset
  loop over all cycles, the gain word ends near 2 (gain x0.53) from both rails at 24.1 on the
  example parameters, so the quantization noise is 2.2 ps of the 2.9 ps jitter. Cause: the
  offset loop cannot see the gated cycles' phase offset, and the ring's integration makes
  sgn(r[n-1]) carry the wrong sign (doc/model.md). Not fixed: the regressor and offset loop
  are the logic's; a summed-residue regressor with a gated offset loop and a wider trim moves
  toward x1 from both rails in the model but does not settle within 200 us (`lms` on
  signoff/pending).
- **Peaking above 2 dB at low R1.** On the example parameters the RC sweep peaks 2.0-2.6 dB
  with R1 x0.64 (every C scale) and 2.00 dB at R1 and C x0.8 (ff_cold's rfac and cfac). Cause:
  the zero at R1 C1 (review R13). Not fixed: C1 near 80 pF or the Icp trim from a measured
  Kvco, as R13 names; the real figure per corner comes from the fit (`model` rows).
- **LMS regressor and offset loop replaced.** The plan's LMS (previous entry on it above) ended
  near gain word 2 from both rails. Cause: a gated edge is moved by the uncancelled charge of
  every earlier edge, which the ring integrates. Written in the summed residue R, the weights on
  R[n-1] and R[n-2] dominate, sgn(r[n-1]) takes the opposite sign, and the offset loop over all
  cycles never saw the gated cycles' phase offset. Fix (model): x = sgn R[n-2] with no update
  where abs(R[n-2]) < 1/8 period, with R[k] = A3[k-1] - A3[k] read as a signed difference; the
  offset loop on gated cycles only, windows of four, 6-bit trim; a 12-bit accumulator with
  MU = 64 (one gain word) and a step shift of 0 to 5 set by the reversals of a 32-cycle block
  sum (Phase-domain model, section LMS). `test_r2_lms_converges_from_both_rails` passes at tt,
  ring x0.72 and x1.67, RC x0.8 and x1.2 (seed 1). Not fixed: over seeds 1 to 4 at tt and ring
  x1.67, 8 of 16 runs end within one word of the best word and all within three, because 200 us
  holds only 1264 gated decisions at 24.1. The RTL (lms, a summed-residue output of residue, a
  6-bit bb_trim) and the transistor sampler's trim input are not built to it yet (`lms` on
  signoff/pending).

## Loop start and stops (second pass)

- **PFD fb cell set at t = 0.** The loop decks started both PFD cells precharged (x high) by
  .ic, but the retimer holds fb high while the divider is in reset, so the fb cell's NAND fell
  at once. dn was set from t = 0 and the pump sourced current until the first reference edge:
  at ff_cold node A rose 120 mV in 7 ns and one sample carried it onto vtune, and the run
  stopped just after that first edge ended the 7 ns pulse. At tt the same pulse left its charge
  on C1, which the zero's slow tail worked off through the judged window. Fix: the fb cell
  starts disarmed (x low, which agrees with a high fb) and arms when fb first falls.
- **Ring started by .ic.** ringp was forced to vdd, above the ring's own supply, against the
  stage that drives it. In a 7.2 ns rerun of the first whole run's ff_cold deck the ring and
  the tap ran from the first 50 ps, so the earlier reading of a silent tap was wrong and the
  stall was the PFD's. The ring is now pushed apart by the ring bench's 20 ps current kick.
- **Start of the integer loop at tt.** With the PFD fixed, vtune refined from two more points
  of the chosen band 15 mV either side of the first estimate, and the first reference edge
  placed against the bench drivers (first fb - ref +1.5 ps), the loop bench at tt gave
  lock_ppm 32.3 (first whole run: 182), ref_spur -91.7 dBc and power 2.79 mW. With the long
  refining points below it gave 1.63 ppm, -92.1 dBc and 2.79 mW (start 0.31221 V, settled
  0.31239 V).
- **Logic inputs straight from ideal sources.** The loop decks put ideal sources on the
  transistor gates of every logic input, and the CDAC-off frac run stopped at 215 ns on one of
  them (vd4). The reference, the divider's reset, sel (it also supplies the retimer's clock
  inverter) and the co-simulated RTL's outputs now come through two kit inverters each, the
  static bits through 5 kOhm. The reference measured at the loop's input by the loop bench at
  tt: 19.6 ps 10-90 % edges, duty 50.0 %. The RTL's outputs hold their reset values from time
  zero (an asynchronous reset in frac_top on the output hold only), so the bench's timed
  hand-over is gone. The CDAC-off run then ran its 0.45 us at tt.
- **Stops at the ff corners.** With the start fixed, ff_cold decks still stopped with
  "timestep too small": at 4 ps the .ic start at 13.46 ns (also with gmin 1e-15), the current
  kick at 4.21 ns, ringp at 0.5 V by .ic at 48 ps, gear at 61 ps, band 31 at 0.12 ns; the loop
  bench at ff_cold with 3 ps at 87.5 ns. KLU and trtol = 20 left each stop at the same
  instant, so it is a Newton failure at a state, not the linear solver or the truncation
  error. The node named in the message changed with the deck (bias n1, iref_cp, ringp, a bench
  driver's internal node) and is not where the solver fails: n1 was quiet (0.3331 V) at the
  13.46 ns stop, and the four stops looked at closely came at a tap edge with the TSPC
  divider and the retimer switching. Changing the retimer's clock select (a plain inverter,
  with or without its transmission gate), 1 fF on the retimer's y and z1, 2 fF on its selb,
  1 fF on each TSPC node or 1-2 fF on the tap buffer moved a stop or left it in place; none
  removed them. With reltol 1e-4 and vntol 1e-6 the loop deck failed at its first time point,
  also with any one of the blocks replaced by sources, while each block alone with its inputs
  on sources ran. Cause not found; the ff runs use 3 ps steps, with which the ff_hot run went
  through its 0.7 us while ff_cold still stopped (87.5 ns, and 7.43 ns with the long
  refining points).
- **The loop is open at ff_hot and ss_cold.** The first ff_hot run to go through (3 ps) was
  failed by the sample guard: node A walked from 0.361 V to 0.009 V while vtune held 0.361 V
  for 200 ns and then leaked away (median least distance 277 mV a cycle, node-A swing 3.5 mV).
  At ss_cold the guard failed the run as well (19.6 mV against a 7.2 mV swing). The CDAC's samp
  does not fire at either corner (`cdac_samp`).
- **Refined start still high at ss_hot.** With the refined start the ss_hot run gave 168.5 ppm
  (first whole run: 70.3): the start was 6 mV above the settled vtune (0.3371 against 0.3311 V).
  The ring slows for tens of ns after its start, and the curve's 2 ns points read it fast:
  ring runs of band 2 at ss_hot put the predicted vtune lower by 4 mV at 6 ns and by 5 mV at
  12 ns than at 2 ns. Fix: the two refining points run 24 ns and are measured from 12 ns. The
  loop bench at ss_hot then started at 0.33157 V, settled at 0.33128 V and gave 4.16 ppm,
  -85.3 dBc and 1.83 mW. The reference driver, sized for 20 ps edges at tt, gives 34 ps at
  ss_hot.

- **Larger steps at tt.** The integer deck with the new start and a 6.6 ps largest step (50
  points a ring period) stopped at 10.96 ns at tt, so the closed-loop runs keep 4 ps.
- **The CDAC barely cancels at ratio 24.1.** The frac bench at tt (both runs through, lock_ppm
  49.1) gave vtune ripple 7.74 mV and node-A swing 7.61 mV with the CDAC cancelling, against
  8.80 mV and 7.70 mV with the CDAC at its zero code. The gain word is the LMS preset (x1) and
  the LMS is not built yet; the cause is not studied.

## Model fit

- **ss_cold: CDAC zero code far off.** The fit's CDAC deck (bias-fed, node A held at vmid) gave
  -8.4 fC at code 32 at ss_cold, -7.0 LSB (wire loads x2: -8.2 fC), against +0.4 LSB at tt and
  +1.0 LSB at ff_cold x2 and +3.3 LSB at ff_hot (`signoff sim ... model`, run folders
  build/signoff/model_ss_cold, model_ff_cold and model_ff_hot). The LSB itself (1.21 fC) and the gain range (x0.48-x2.46) still follow the
  code, so the sink is intact and the source comes short. The cause was not analysed; the
  timing chain that fails to make samp at ss_cold (`cdac_samp`) also drives q, which holds the
  source mirror off, and is the first suspect. The CDAC is being redrawn; the fit measures it
  through its ports only.
- **ss_cold: PFD reset pulse 92 ps.** The fit's PFD deck gave 92 ps at ss_cold and 119 ps with
  the wire loads doubled, past the plan's 80 ps, as at ss_hot (`pfd_reset` on signoff/pending).
- **Ring noise operating point at ss_cold.** The `.noise` decks that hold the six ring nodes at
  a bias point failed their operating point at ss_cold: the tap buffer, cut off from the held
  nodes by its coupling capacitor, sat at its threshold, where the TSPC divider's operating
  point does not converge at the cold corners. Fixed by holding the tap at 0 V in those decks;
  the buffer hangs on s1p, not on ringp, whose current is the measured one.
- **Ring curves at ff_cold cost twice.** With 3 ps steps, 30 of the 96 ring-curve points
  stopped with "timestep too small" at the ring supply node (xvco.vring) at ff_cold, and
  ringcurve reruns the whole deck at half the step, so the fit's ring curves cost about twice
  their tt time there. Fix: ringcurve can now rerun only the stopped points
  (`retry_points`), which the fit uses; osc and the loop benches keep the whole-deck rerun.
- **ff_hot: PFD powers up with dn set.** At ff_hot (both wire loads) the PFD's operating point
  came out with dn high, so the fit's PFD deck saw no dn edge at the first reference edge,
  which only cleared it. Any deck that starts the PFD from its operating point can see one
  spurious dn pulse there. The fit now takes the reset pulse from the output that rises at the
  edge; the block is unchanged.
- **ff_hot: PFD outputs fire while their input stays high.** In the fit's PFD deck at ff_hot
  (ref and fb both held high for 4 ns after their edges) dn and then up rose again 1.5-3 ns
  after the reset had cleared them, with no input edge, and stayed up (run folder
  build/signoff/model_ff_hot, dz_0.txt of either wire load). After the reset nothing holds a
  cell's node x low while its clock is high; at 125 C the slvt precharge devices leak it back
  up, and y = NAND(clk, x) falls. In the loop the reference is high for about 4 ns a cycle, so
  the up side can assert on its own every cycle at ff_hot. Not fixed (PFD block): x needs a
  keeper while the clock is high, or precharge devices that leak less.
- **ff_cold: sampler deck stopped.** The fit's sampler deck (5 ps largest step) stopped with
  "timestep too small" at fb at ff_cold; it is now run again at 2 ps and then 1 ps.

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

## Whole run of the joined design

- **ff_hot loop does not hold lock.** With the new CDAC the ff_hot loop run goes through its
  0.7 us, but the output carries 1603 edges where 1500 were due in the judged 0.5 us (the ring
  about 7 % fast), so the lock measurement refuses it. The likely causes are the PFD firing by
  itself at ff_hot (`pfd_leak`, found by the model fit) and samp overlapping the next pulse at
  ff_hot (samp_timing, 106 ps). Not fixed (`sabspread:spec:lock` on signoff/pending).
- **frac with doubled wire loads stops.** The tt frac run with wire loads x2 stopped at 47 ns with
  "timestep too small" at the branch of the retimer select's driver (vsel). The x1 run went
  through. Not fixed; its row is a stretch row.

## Step bench

- **ff_cold step run stops.** The step bench's transistor run at ff_cold (3 ps steps) stopped
  with "timestep too small" at 7.43 ns, naming the reference driver's internal node
  (xdrv_ref.mid), 145 ps after the first reference edge. That is the instant of the loop
  bench's ff_cold stop with the long refining points, from the same start, so the cause is the
  one under "Stops at the ff corners" and is not found yet. The model's half of the bench
  (band 25, the fit and `phase_step`) ran. Not fixed (`sabspread:spec:step_peak` and
  `step_settle` on signoff/pending).

## Timestep too small at ff_cold (third pass)

- **Charge tolerance above the nodes' own charge.** The ff_cold loop deck of the loop bench
  (band 25, 3 ps largest step) stopped at 7.43 ns again, at a rising tap edge, with the named
  node the reference driver's internal node. We bisected on smaller decks, each rerun outside
  CI with the ff_cold header.
  - The ring-curve deck (the ring with its loop loads) stopped in the same way at 3 ps in 4 of
    8 bands (4 to 31, 6 ns each), always at a tap edge, with the named node the ring's supply.
    At 27 C none stopped. None stopped with the retimer or the first divider cell taken out,
    while taking out the CML changed nothing. The off band switches' bottom plates swing from
    -0.23 V to 0.40 V and the first cell's q sits below ground, but holding either one (a
    pull-up on the plates, q tied to p) did not remove the stops.
  - The first divider cell and the retimer alone, clocked by a pulse source, stopped in 18 of
    27 runs with the retimer at sel = 1 (largest steps 3, 4 and 6.6 ps, edges of 5, 10 and
    15 ps, three periods). Newton failed at the clock edge down to steps below 1e-23 s, which
    points at the accepted point before the edge rather than at the step. With ngspice's
    charge tolerance (chgtol) lowered from its default 1e-14 C to 1e-16 C none of the 27
    stopped.
  - The default 1e-14 C is more than the whole charge of a small node here (0.15 fF of wire
    and a few device capacitances at 0.7 V, under 1e-15 C), so the truncation-error control
    never shortened a step for those nodes and only the largest step limited the step across
    the divider's and retimer's clock edges. On the 12 ns loop deck, 1e-16 C ran at 3 ps but
    stopped at 7.43 ns at 4 ps, and 1e-18 C ran at 4 ps (40 ns) and at 6.6 ps to 18.1 ns.
  Fix: the closed-loop decks at the ff corners set chgtol = 1e-18 C (benches/lib/loopdeck.py).
  The loop bench at ff_cold (3 ps, `signoff sim signoff/sabspread.toml loop --corner ff_cold`)
  then ran its whole 0.7 us and gave lock_ppm 0.581, ref_spur_dbc -77.7 (method floor -97.2)
  and power_mw 4.23, with vtune settling at 0.32767 V from a start of 0.32746 V. The run took
  67 minutes, 55 of them in the loop's ngspice run, beside one other loop run on a busy
  machine. The doubled-wire-load run at ff_cold and the ff_hot runs have not been run with the
  new tolerance.
- **Larger steps with the new tolerance.** The loop bench at tt with a 6.6 ps largest step
  (50 points a ring period) and chgtol = 1e-18 C went through its 0.7 us but gave lock_ppm
  20.25, ref_spur_dbc -67.2 (method floor -88.9) and power_mw 2.805, against 4.49, about -92
  and 2.81 at 4 ps. The loop's ngspice run took 45 minutes beside one other loop run on a busy
  machine, so the larger step saved no time once the error control set the steps at the
  edges. The step stays at 4 ps (ff corners 3 ps).
- **The tolerance moves the ring.** Two 60 ns reruns of the tt loop deck at 4 ps, outside CI,
  differ only in chgtol. With 1e-18 C the run took 1.6 times the time points, vtune stood at
  0.31280 V at 60 ns against 0.31239 V, the output ran 331 ppm fast over 20-60 ns against
  73 ppm, and fb drifted to 26 ps early against 9 ps. The ring curves that set the loop's start
  (benches/lib/ringcurve.py) run with the default tolerance, so with the tighter one the loop
  starts off its lock point, which fits the larger lock error of the 6.6 ps run. For now only
  the ff corners, which do not run through without it, use chgtol = 1e-18 C. Taking the ring
  curves and every corner to the same tolerance is not done yet.

## CDAC sample pulse and zero code, second pass (design review R11, R12)

- **samp into the next pulse at ss_hot, nominal devices.** With the samp timer at 200 kOhm and
  20 fF, pulse, samp and timer reset filled about 7 of the 8 ns at ss_hot. Fix: the samp
  resistor is 120 kOhm. In samp_timing the nominal run now gives samp of 2.36 ns at ss_hot,
  1.62 ns at tt, 1.55 ns at ss_cold and 1.04 ns at ff_cold with no overlap in any cycle, and
  C2 and C3 are left at most 3.4 % apart when samp falls (tt, ss_cold, ff_cold).
- **PFD fires again while samp is high.** The remaining R11 misses are pulses that no input
  edge starts. In samp_timing at ff_hot with nominal devices, win rises again some time after
  the PFD's reset, with no input edge, and stays high until the next reference edge, so samp
  from the real pulse overlaps it by 106 ps (112 ps with doubled wire loads). At ss_hot the
  same happens with mismatch seed 23 (162 ps, 210 ps doubled). With seed 11 at tt and
  ss_hot, win stays high from the cycle where fb leads by 1 ns, and no samp comes (samp_high_ns
  0). Not fixed in the CDAC, because samp cannot end before a pulse that no input announces.
  These are the PFD's `pfd_leak` and `pfd_mismatch`.
- **Zero code, first attempt: a replica of the source path sets the sink.** The cause of the
  corner spread is that the source loses the gate charge of vbd in every pulse, a device
  charge, while the LSB is a current times the RC pulse. A replica of the code-sum path at
  32 units fed an NMOS diode, and the sink mirrored that diode. The replica's NMOS stage
  loses its own gate charge at the start of each pulse, so code 32 came out several LSB
  positive at both fast corners, and the spread between ff_cold and ff_hot did not shrink.
  Dropped.
- **Zero code, second attempt: a smaller code-sum mirror.** A quarter of the mirror (16 fins a
  side) narrowed the spread between ff_cold and ff_hot at vmid, as the cause predicts, but the
  source lost its headroom at vdd - 0.2 V and the top of the window moved down by about 1 LSB.
  Half the mirror (32 fins) with the sink at 31 units is kept. In cdac_charge it brought the
  worst corner from 1.97 LSB (ff_hot) to 1.68 LSB (ss_hot) and the spread at vmid from 2.0 to
  1.3 LSB, but tt went from 0.95 to 1.31 LSB and both slow corners got worse, because the top
  of the window lost headroom (figures in doc/blocks.md). Not met at any corner.
- **Zero code, third attempt: sign-magnitude halves.** With d5 choosing a PMOS source half
  (d - 32 units from a PMOS copy of nref) or an NMOS sink half (32 - d units), nothing flows at
  code 32. cdac_charge on that netlist gave code 32 within 0.23 LSB at tt and 0.57 LSB at
  ff_hot, but three defects followed. The series sign switches kicked about 1 fC into node A
  at every sign change, after samp had fallen: repeated codes spread up to 0.68 LSB and up to
  1.3 fC reached node A after samp (tt and ff_hot), against 0.003 LSB and 0.08 fC for the
  present DAC at ff_hot. Source-follower clamps on the tops' sources removed the kicks (at most
  0.1 LSB and 0.09 fC), but their levels (about 0.35 V and 0.3 V) lie inside the window, and
  the idle tops conducted at its ends (+0.89 and -1.07 LSB at tt). Switching the tops' gates
  with the sign as well kept code 32 within 0.84 LSB at tt and ff_hot, but the step from
  code 31 to 32 was 0.7-1.5 LSB short at tt, and at ff_hot code 31 gave about 4 LSB of
  positive charge at every node-A voltage (and at 0.15 V without the clamps). A run with the
  tops' currents measured apart traced it to the idle PMOS half. Its slvt top, with its gate at
  vdd, passes the current of the branches whose bit switches are still on, because those pull
  its source up to vdd as well. Not adopted, because a canceller needs its steps near code 32
  right. The next step is to gate every bit switch with the sign too, so that an idle half has
  no branch on, and to hold each idle top's source beyond the window.

## PFD leak, reset race and pump hold

- **ff_hot leak fixed.** pfd_deadzone now keeps both inputs high for 4 ns after their edges and
  prints the longest time an output is high after every pulse has ended (`stray_high_ps`). With
  the previous block it read 1856 ps at ff_hot. Fix: a keeper on each cell's x, an NMOS from x
  to the inverted clock gated by NOT x. It holds x low while the clock is high and is off while
  x is high. pfd_deadzone then read 0 ps at every corner.
- **Keeper stack floated in the operating point.** The first keeper was two series NMOS gated by
  the clock and by NOT x. pfd_deadzone failed its operating point at ff_cold ("timestep too
  small" at the initial time point, node fb): with the clock low and x high both devices are
  off, and the node between them has no DC path at -40 C. Fix: the single keeper device above,
  whose source is the inverted clock.
- **Keeper gate NOR(x, rst) failed the cold corners.** To keep the keeper off during reset, its
  gate was briefly NOR(x, rst) instead of NOT x. pfd_deadzone then failed its operating point in
  every offset run at ff_cold and ss_cold ("timestep too small", node fb), while tt, ss_hot and
  ff_hot ran. The cause was not found; the gate is NOT x again, and the hold run reads 0 ps
  with it, so the keeper does not disturb a held PFD.
- **Reset race fixed.** The reset is now a C-element on up and dn. It rises when both cells are
  set and falls only when both have cleared, and a keeper holds it low while one cell waits for
  the other. samp_timing at tt then gave samp in every case, mismatch seeds 11 and 23 included
  (r11_samp_ns 2.664 ns, 2.686 ns with wire loads x2, overlap 0 ps).
- **Hold run of pfd_deadzone ran with en high.** The bench's extra run with en low first set the
  source with `alter`, which the following `reset` undid, so the run measured an ordinary
  comparison (53 ps of up at ff_hot). Fix: en comes from a parameter set by `alterparam`, as the
  offsets do; the run then read 0 ps.
- **Loop port check and xschem's line wrap.** With pump_en added, the loop's `.subckt` line is
  long enough for xschem to continue it on a `+` line, and `make netlist` refused the netlist.
  Fix: the check in Makefile.xschem joins the continuation lines before comparing the ports.
- **Reset pulse outside 40-80 ps.** Six sizings of the reset path, each run with pfd_deadzone
  at ff_cold and ss_hot (up pulse at zero offset, ff_cold / ss_hot):
  - the NOR reset's one-fin rvt devices with 0.45 fF on rst, keepers and C-element added:
    57.6 / 133.6 ps;
  - no capacitor on rst: 48.9 / 105.1 ps;
  - two-fin slvt pull-up and slvt clear devices: 29.9 / 60.6 ps;
  - the same with 0.5 fF on rst: 33.5 / 71.8 ps;
  - two-fin rvt pull-up, slvt clear devices: 35.4 / 73.3 ps;
  - rvt pull-up of two and one fins, slvt clear devices: 38.4 / 80.0 ps (kept).
  A two-fin NMOS in up's inverter on the kept sizing shortened up to 33.2 / 67.6 ps but left dn
  at 38.9 / 73.9 ps and moved zero net charge from 5.2 to 7.6 ps (11.9 ps at ss_hot), so it was
  not kept. The ratio between the corners stayed at 2.0-2.3 in every case, and a capacitor
  widens it, because it is larger at ss_hot. Not met (`pfd_reset` on signoff/pending).
- **ff_hot loop locks.** With the keepers, the C-element reset and pump_en driven high, the
  loop bench at ff_hot (`signoff sim signoff/sabspread.toml loop --corner ff_hot`) went through
  its 0.7 us and gave lock_ppm 5.35 (0.63 with wire loads x2), ref_spur_dbc -84.2 (-89.3) and
  power 3.76 mW, vtune settling at 0.3616 V against 0.3611 V predicted. The earlier 7 % fast
  ring at ff_hot was the PFD firing by itself. A first run with the NOR(x, rst) keeper gate gave
  the same figures within 0.2 ppm.

## Loop filter (review R13)

- **Peaking above 2 dB where Kvco is low.** In the first whole run of the joined design the
  fitted model peaked 2.52 dB at ff_cold (ratios 24 and 26.4, abs(Kvco) 0.93 and 1.02 GHz/V) and
  2.04 dB at ff_hot (ratio 20, 0.62 GHz/V). Cause: the damping falls with the square root of
  Kvco, and the ring's gain at the lock points below vmid (0.62 to 1.52 GHz/V in that run) is
  well under its gain above vmid (1.75 to 2.63 GHz/V), so the points below vmid ran underdamped
  with C1 = 50 pF. A larger C1 alone damps them but also lowers their bandwidth, which at
  ff_cold (rfac 0.8) is already near the 2.5 MHz floor. Fix: C1 80 pF, with C2 kept at 3.2 pF
  (next entry). No pump-current trim was needed. The model bench then gives 0.91-1.69 dB and
  2.59-6.89 MHz at ff_cold, 0.93-1.33 dB and 3.01-7.36 MHz at ff_hot and 0.91-1.30 dB and
  2.99-6.96 MHz at tt (cold start at most 3.89 us), and the loop bench at tt still locks (5.3
  ppm) (`signoff sim`, one bench and corner each).
- **Smaller C2 lengthened the cold start.** The first fix took C1 to 75 pF and C2 to 2.4 pF,
  which moved the first pole to 15.8 MHz and gave back the bandwidth. The model bench (`signoff
  sim`, one corner at a time) passed bandwidth and peaking with it at ff_cold, ff_hot and tt,
  but at tt the cold start at ratio 26.4 took 7.70 us (7.09 us with the wire loads doubled).
  Cause: while the LMS settles, the canceller leaves part of the modulator's residue on node A,
  and the smaller C2 passes more of it to vtune, so the 32-cycle mean stays outside 100 ppm
  until the gain word has settled. Fix: C2 back at 3.2 pF.
- **Tolerance between the two.** The loop bench at ff_cold with chgtol = 1e-16 C (3 ps) stopped
  at 79.4 ns, again at the reference driver's internal node, where 1e-18 C ran the whole
  0.7 us. A 40 ns rerun of the same deck took 78 s with 1e-16 C and 125 s with 1e-18 C. Only
  ff_cold takes the tighter tolerance: ff_hot ran its whole 0.7 us with the default (3 ps) once
  the PFD's keepers were in, and the others have always run through with it.

## Whole run with the step bench

- **Step runs refused their own record.** In the whole run of commit 84b3f68 the step bench at
  tt and ss_hot failed after its transistor run: the edge pairs were asked for up to t_stop,
  and the record's last point, read back from the data file's printed digits, lay a hair
  before it, so the window check refused the record. Fix: the pairs are taken up to the
  record's own last point; the run has already been checked to reach t_stop.
- **The whole run outgrew its time.** The same run was stopped after about 95 minutes with the
  doubled-wire-load loop runs still going. The ff_cold loop run alone took 82 minutes (3 ps
  steps and the 1e-18 C charge tolerance, on a machine carrying four more step runs), and the
  signoff command starts the doubled-wire-load runs only after every x1 run. The lock figures
  of that run at 0.7 us were 7.77 ppm (tt), 3.32 (ss_hot), 25.27 (ss_cold), 5.52 (ff_cold)
  and 5.32 (ff_hot), with the reference spur at -79.2 dBc or below. Fix: the integer loop run
  is cut to 0.6 us, which leaves 0.1 us for the near-lock start to settle before the judged
  0.5 us.
- **The step bench does not fit the whole run.** At ff_cold the step bench's transistor run
  (0.97 us, 1e-18 C, 3 ps) went at about 4.6 s per simulated ns even on a quiet machine, so
  with its 19 minutes of band pick and fit it needs about 100 minutes, past its 90-minute
  limit, and the four step runs together with the two ff_cold loop runs would take the whole
  run past CI's stop. The step bench now runs from its own configuration (benches/step.toml)
  outside the whole sign-off, and its rows stay on signoff/pending with that reason.
- **ff_cold decks made cheaper.** With 1e-18 C and 3 ps the ff_cold decks went at about 5 s
  per simulated ns, and the ff_cold loop run with wire loads x2, which the signoff command
  starts after every x1 run, ends the whole run. Short reruns of the ff_cold loop deck outside
  CI with 1e-18 or 1e-17 C and 3 or 4 ps all ran, and 1e-17 C with 4 ps was the cheapest.
  The loop bench at ff_cold with it (`signoff sim signoff/sabspread.toml loop --corner
  ff_cold`, both wire loads side by side) ran its 0.6 us at about 3.1 s per simulated ns:
  lock_ppm 9.36, ref_spur_dbc -80.5, power_mw 4.24. With wire loads x2: lock_ppm 1.35, ref_spur_dbc -76.9, power_mw 4.26. The ff_cold
  decks now use 1e-17 C and 4 ps.

- **A settling-form step bench.** The step rows' figures are `step.*`, so they need a bench of
  their own and cannot come from the loop bench's run. In the two-run form it would repeat the
  loop bench's preparation (ring points, 4.5 minutes at tt and about 10 at ff_cold in the
  whole run of commit 954b044), run the fit's pump, PFD, CDAC, sampler and divider decks
  beside it (about 6 minutes of one core at tt in the same run's model folders) and a 0.7 to
  0.8 us settling run (12 minutes a 0.6 us run there). That is about 25 to 32 minutes of one
  core a corner, about 110 for tt, ss_hot, ff_cold and tt with wire loads x2, some 14 minutes
  of the whole run on 8 cores, which already runs near its 100. It was estimated from those
  minutes and not built.

## Cold start at ss_hot and the step comparison

- **Gain walked to a rail during the trim ramp.** The model bench of the whole run of commit
  84b3f68 gave a cold start of 7.65 us at ss_hot and ratio 26.4. Traced in the model on the
  ss_hot parameters of a `signoff sim` model run: the loop was declared locked at 2.89 us and
  the frequency was inside 100 ppm by 4.1 us, but the sampler trim was still ramping toward
  its ss_hot value (about -20 steps), so e was one-sided and the gain word went from 16 to
  63 and back over the next 6 us, which pushed 32-cycle means past 100 ppm until 7.65 us.
  With the gain frozen the same start settles at 4.21 us. Fix: the gain holds until the trim
  has moved at most two steps over 16 offset windows, or for 1024 running cycles at most
  (rtl/lms.sv, model/logic.py). The model then gives 4.21 us at ss_hot and 3.13-3.14 us on the
  tt example parameters at 20.0, 24.0 and 26.4. Two checks became listed misses: the logic
  bench's lms_from_high (word 20 against 16.1 +- 2 after 200 us) and cal_fail (the flag had
  risen only because the untrimmed offset drove the gain onto its rail), and one pytest case
  of the LMS from the rails (RC x1.2 from word 0 ends at 18 against 15). The LMS word wanders
  two to three words after it starts, which is already on signoff/pending (`lms`).
- **Step comparison read a start transient.** The step bench's tt run of commit a32a893 gave
  a transistor settling of 368 ns against the model's 464 ns (26.1 %). Its e[n] after the step
  still sat 6.7 ps above the pre-step value 90 cycles later while the model's was at 2.3 ps,
  and vtune was still creeping 0.4 mV in the 0.24 us before the step: the near-lock start
  leaves C1 a fraction of a millivolt off, which decays with R1 C1 (0.34 us), so the step rode
  on the tail of the start and the record's last ten cycles were not the final value. Fix: the
  bench runs an unstepped twin beside the stepped run and takes the difference, which is the
  step's own response (benches/step.py).
- **Final value from a short record.** With the twin run the tt response still sat 2.6 ps
  above its start at the record's end, on the R1 C1 tail, and the mean of its last ten cycles
  was taken as the final value, so the transistors read 384 ns against the model's 464 ns
  (20.8 %, `signoff sim benches/step.toml step --corner tt` of commit e9cfb8f). A phase step
  leaves a type-II loop's static offset unchanged, so the final value is now the value before
  the step, and a record whose end is not inside the band around it is refused; the run after
  the step grew from 1.25 to 1.5 times the model's settling. The tt figures are then 12.1 %
  (x2 12.5 %) and ff_cold 6.67 % (commit 36ef27f).
- **Model pairs a period apart.** At ss_hot the loop's static offset put fb just ahead of ref,
  and the model's pair log then read fb - ref a whole period off before the step, so
  `step_response` refused the model's record. The model's e[n] is now taken between the
  nearest edges, as the transistor bench takes it.
- **Model too fast at ss_hot.** With both fixes, ss_hot reads 496 ns for the transistors
  against 304 ns for the model (38.7 %, commit 4615791). Over the first three cycles the model
  takes back 28 ps of the step and the transistors 17 ps (at tt 23 against 20 ps), so the
  model's proportional gain is too high at ss_hot. Not fixed: the likely cause is that the fit
  takes the pump's DC currents, while the PFD's pulses for a 100 ps error are short against
  the pump's switching edges at ss_hot; a pulsed charge-per-ps measurement is the next step.

## Retimer capture (design review C3)

- **Capture flips off centre.** The first capture cut read its RC-delayed tap (24 kOhm, 3 fF)
  with a TSPC first stage of 1-fin lvt devices. In retime_margin at tt its sweep flipped at
  95 and 225 ps after the rising tap edge, 130 ps apart instead of half a period (167 ps).
  Just past the second flip `cap` named the falling edge with 12.2 % of a period of margin
  while the rising edge had about 36 % (`sweep_chosen_margin_min_pct` 12.2,
  `sweep_margin_lost_max_pct` 23.7). Cause: the stage's threshold sat well below vdd/2, and on
  a slow ramp that delays the copy of the rising tap edge more than that of the falling one.
  Fix: a 2-fin PMOS stack against a 1-fin rvt NMOS in that stage, which moves the threshold up,
  and 34 kOhm, which moves both flips later.

## Preset level select (review C4)

- **Quarter-point preset too slow.** The first level select took both levels from one 10 kOhm
  divider (70 uA) through 8-fin slvt switches. In preset_level at tt, node A took 2.35 us to
  come within 1 mV of the quarter point after a step from vmid, and over reference cycles 4 to
  36 after the step, where the sixth band comparison counts edges, vtune sat 32.9 mV above the
  quarter point on average, more than a third of the 87.5 mV step. The cause is the filter: the
  preset reaches C1 only through R1, and node A divides the step between R1 and the resistance
  in front of it (divider, level switch, the pump's preset switch). Fix: the divider is 2.5 kOhm
  (280 uA) and the level switches have 24 fins. The lag is now 13.2-18.0 mV over the five
  corners and the settling 0.87-2.07 us (doc/blocks.md, bias). The pump's preset switch is
  kept, because a larger one would leak onto node A in lock. Not fixed in full: the sequencer
  still starts the sixth comparison four cycles after preset_sel rises (`signoff/pending`,
  `band_search`).

## Sampler trim (review C2), first attempt

A 6-bit trim was built on the sampler and measured, and is not in the design.

- **Design tried.** Both sampler inputs passed two equal inverters, and the trim units (0.17 fF
  each behind a PMOS switch, held at vss when unselected) sat on the fb side in offset binary
  (31 - code units), with fixed units on the ref side balancing code 0. A bench of that design
  gave 0.69 (ff_cold) to 1.58 ps (ss_hot) a code, monotonic at tt, ss_hot, ss_cold and ff_cold;
  at ff_hot the sign carry moved only 0.05 ps, below the sweep's 0.25 ps resolution.
- **Failures met on the way.** Floating unselected units (no DC path), NMOS switches that
  joined the edge late, units on both paths that broke the sign carry, dummy gate loads that
  stopped the loop deck, and the sign unit's switch gate bouncing under a 1-fin driver.
- **Why it is not in.** With the final sizing (a 4-fin sign-bit driver) the loop bench at tt
  stopped at 7.4 ns with "timestep too small" at the reference driver's inner node, where the
  version with a 1-fin driver had run its 0.6 us (lock 10.0 ppm). A 60 ns trial with the
  ff_cold charge tolerance (1e-17 C) ran through, so the loop decks would need that tolerance
  at every corner, which costs more time than the whole run has. The fit's sampler deck also
  needed 2 ps steps with the buffered inputs.

## Band search and acquisition (design review R16, R17)

- **Search decided by the sampler.** The sampler takes the level of fb, a pulse about one ring
  period wide, on the reference edge, so a band fast by more than that pulse over 32 divisions
  read slow and the binary search walked down to band 0. The model had decided the race by the
  ideal sign of fb - ref and could not show it. Fix: `race` decides each comparison by counting
  fb edges against reference edges (a tie by the parity of the fb count at reference edge 32),
  the model does the same from the plant's edge times, and the plant's sampler now reads fb
  only inside its pulse (`fb_width` from the divider run).
- **Acquisition without end.** `seq` left acquisition only on lock, so a band that could not
  reach the target (a misjudged search, the override, a drift) left the pump on a rail for
  good. Fix: a time-out of 1024 cycles starts a new search, three times, and then `acq_fail`
  is set. The model's plant had hidden this too, because node A was not bounded by the
  supplies and a ring curve was stretched to any vtune. Node A is now held between 0 and vdd.

## Fractional loop with wire loads x2

- **Stop at 47 ns.** The tt frac deck with wire loads x2 (band 10) stopped at 47.26 ns with
  "timestep too small" at vsel's branch, so `make` ended with an error. We ran the deck alone
  to 60 ns and it stopped at the same instant, which is the start of a reference source edge
  (a breakpoint) in the middle of a rising tap edge, with the retimer and the first divider cell
  switching. The step before it was 4 ps, the largest allowed, as on most steps of the run.
- **Not the sel driver.** With 5 kOhm between the sel source and its driver the deck stopped at
  the same instant at the reset source's branch. With the reset and the reference behind 5 kOhm
  as well it stopped there again, at the branch of a co-simulation output. Each named node is
  the branch current of a static ideal source on a driver's gate, which is the last unknown to
  fail the convergence test as the step falls towards 5e-24 s, and not where Newton first fails.
  The stops under "Stops at the ff corners" and "Timestep too small at ff_cold (third pass)"
  looked the same.
- **A smaller step moves the stop.** A 60 ns run at 3 ps went past 47 ns, and so did one at
  4 ps with a charge tolerance of 1e-15 C, which took about twice as long. In the frac bench at
  3 ps (`signoff sim`, commit b9210f6) both the cancelling run and the CDAC-off run then stopped
  at 247.26 ns, again at vsel's branch. 47.26 ns and 247.26 ns are both the start of a reference
  source edge (7.26 ns plus 5 and 30 reference periods), so every stop so far lies on a
  breakpoint of the reference's PULSE source, where ngspice restarts at first order with a cut
  step. The 3 ps step was taken out again.
- **Reference without breakpoints.** With the reference from a 125 MHz sine squared by two bench
  drivers (four kit inverters), which sets no breakpoints, the 4 ps deck ran through 60 ns.
  Its edges at the loop's input were 35.7 ps (10-90 %) and came 58 ps later than the PULSE
  source's, so the driver chain and the first-edge placement would need retuning before it
  replaces the PULSE source. Not fixed (`frac_wl2` on signoff/pending).

## CDAC linearity (design review R18)

- **The code sum bows through its shared top.** All six code branches feed one top device,
  whose source falls as the code sum grows, so the code bottoms lose drain voltage below the
  4 kT/q that weak inversion needs. The charge per code shrinks from the bottom of the range to
  the top, 2.33 LSB above the end-point line at tt and 3.95 LSB at ss_hot (cdac_charge), and
  the model, which took the DAC as a straight line through code 32, did not see it. Fix in the
  model: the fit measures the charge at twelve codes at the lock point and the plant
  interpolates it (doc/model.md). Not fixed in the DAC.
- **First attempt: a top for each code branch.** Each branch got its own lvt top at the
  reference's density, with the code switch above it. In cdac_charge (benches/cdac_charge.py on
  each corner's header, sink still 31 units) the end-point INL fell to 1.04 (tt), 0.83
  (ss_hot), 1.21 (ss_cold), 2.11 (ff_cold) and 0.68 LSB (ff_hot), and what was left sat at
  code 0 (below). Code 32 at node A 0.15 V / vmid / vdd - 0.2 V moved to +0.41 / -0.23 / -0.89
  LSB at tt, +1.76 / +0.65 / -0.62 at ss_hot, -0.21 / -0.59 / -0.98 at ss_cold, -0.78 / -1.31 /
  -1.82 at ff_cold and +2.01 / +0.78 / -0.41 at ff_hot, worse than before at ss_hot, ff_cold
  and ff_hot. The hot corners needed a stronger sink and ff_cold a weaker one, so no change of
  the sink's units alone could keep all five.
- **Second attempt: a wide sink top.** A sink top of 370 fins on 59 bottom fins (29.5 units)
  lifts the sink bottom's drain voltage, which strengthens the sink most at the hot corners,
  where the vbd charge lost each pulse is smallest against the LSB. With a 400-fin top
  cdac_charge gave code 32 within 1.00 (tt), 1.28 (ss_hot), 0.73 (ss_cold), 1.73 (ff_cold) and
  1.30 LSB (ff_hot), and with 370 fins 1.62 (ff_cold) and 1.40 LSB (ff_hot). It failed
  samp_timing at tt: with mismatch seed 23 the bench found no CDAC current pulse (90th
  percentile 2.72 uA at code 63), while the nominal run and seed 11 gave samp high for 1.62 and
  1.56 ns with no overlap. The new tops and the wide sink top add about 60 % to the gate load
  on nref, so with the low reference current of that draw nref rose too slowly for the code
  sum to reach vbd within the pulse. Not adopted. The next step is the per-branch tops at the
  width of their bottoms (and the reference top with them), so that nref carries no more gate
  than before, and a zero-code balance that does not rest on a wide sink top.
- **The first unit carries the vbd charge.** Code 0 leaves vbd at vdd, so the first unit pays
  the whole gate charge of vbd, and with the per-branch tops code 1 gave less charge than
  code 0 at ss_cold and ff_cold. The fit's table therefore holds code 1, so that the model
  interpolates codes 1 to 7 from it rather than from code 0.
- **Third attempt: tops at their bottoms' width, a pilot unit and clamped branches.** Each code
  branch has an lvt top as wide as its bottom, with its switch above it, and the reference top
  went from 96 to 48 fins with them. nref then carries 538 gate fins against 584 with the shared
  top. The sink keeps a top of about twice its bottom (61 on 125 fins), so its balance does not
  rest on a wide top. Three findings shaped it. The first two come from cdac_charge's deck run
  on trial netlists, the third from cdac_charge on commit 7ce6709.
  - With the tops alone (sink 31 units on a 62-fin top), code 32 at vmid spread 1.8 LSB over
    the corners, from -0.64 (ff_cold) to +1.15 LSB (ff_hot). With the sink top at twice its
    bottom the spread was 0.5 LSB, because the sink bottom then gets more drain voltage than the
    code bottoms, which strengthens the sink most at the hot corners.
  - What was left of the INL at vmid sat at code 0 (0.6 LSB at tt, 1.2 at ff_cold), because vbd
    stays at vdd at code 0 and the first unit paid the whole of vbd's gate charge. A pilot unit
    that conducts in every pulse takes vbd off vdd at every code, and the sink went up by a unit
    with it (30.5 units against 33 at code 32).
  - The branch tops brought a memory. A branch switched off after a pulse kept its top drain
    high, and the next pulse emptied it through the top, whose gate is nref. Code 1 gave 0.9 fC
    more after code 63 than after code 0 (memory 0.64-0.67 LSB at tt and 1.15 LSB at ff_cold,
    against 0.02 LSB with the shared top). An off branch now holds its top drain at
    ground (a 1-fin clamp and an inverter for each bit), and the memory is 0.02 LSB or less.
  The last three fins of the sink top (125 rather than 122) move code 32 down by about 0.07 LSB
  at the hot corners (trial deck) and split the window's ends between ss_hot and ff_hot. cdac_charge at each
  corner on commit e428c19 (`signoff sim signoff/sabspread.toml cdac_charge`) gave:

  | corner | worst code 32 over the window (LSB), whole run of 954b044 in brackets | INL at 0.15 V / vmid / vdd - 0.2 V (LSB) |
  |---|---|---|
  | tt | 0.83 (1.31) | 0.15 / 0.18 / 0.53 |
  | ss_hot | 1.66 (1.68) | 0.20 / 0.28 / 1.22 |
  | ss_cold | 0.41 (1.22) | 0.11 / 0.13 / 0.32 |
  | ff_cold | 0.92 (1.67) | 0.13 / 0.14 / 0.24 |
  | ff_hot | 1.41 (1.43) | 0.19 / 0.23 / 0.81 |

  samp_timing at tt on the same commit kept samp high for 1.624 ns (1.636 ns with doubled wire
  loads) with no overlap, nominal and with seeds 11 and 23, and found the DAC pulse with seed 23
  (1.106 ns). The model at tt on the same commit (`signoff sim signoff/sabspread.toml model
  --corner tt`, wire loads x1) gave a table INL of 0.17 LSB (`cdac_inl_lsb`, 2.12 in the whole
  run of 954b044), an INL share of the jitter of 0.13 ps (`jitter_dac_inl_ps`, 1.82 ps) and a
  jitter of 1.69 ps (`jitter_ps`, 2.51 ps). With wire loads x1 the model at ss_hot gave
  0.27 LSB, 0.22 ps and 2.28 ps (2.97 LSB, 2.44 ps and 3.30 ps before), and at ff_hot
  0.23 LSB, 0.16 ps and 1.76 ps (3.07 LSB, 2.41 ps and 3.25 ps). The doubled-wire model run at
  tt was stopped to make room for the loop run, and none was made at the hot corners. The loop at tt (`loop --corner tt --at wl=1`, same commit) locked to
  21.34 ppm with a reference spur of -84.89 dBc, no count error and no wrong-sign correction
  (21.68 ppm and -84.73 dBc in the whole run of 954b044). samp_timing at the other corners on
  the same commit (signoff sim) met both rows at ss_hot and ff_hot, but could not run at
  ss_cold and ff_cold: with mismatch seed 23 the DAC's current at code 63 stood at 5.0 uA
  against 26 uA with nominal devices (ss_cold), below the bench's 5 uA floor for a pulse, for
  the whole of each pulse. The seed's draws follow the device order, so the added devices give
  it different draws from the shared-top runs; either way a fifth of the code current under
  one sample is a broken DAC. Not adopted: the block is back at the shared top, and r18 stays
  on signoff/pending. Left open as well: code 32 at the hot corners, where the window's ends
  lie 2.6 LSB apart, and the INL at vdd - 0.2 V at ss_hot, where the PMOS source runs short of
  headroom as the code sum grows. The next step is to find which of the small per-branch tops
  or the pilot unit starves under that draw at the cold corners.
- **Fourth attempt: steered always-on units (design review R23).** Every code unit now runs at
  all times with its own top on a cascode bias from a stacked replica, and is steered between
  node A and a dump that a PMOS pair holds at node A's level, as the pump steers its currents.
  A branch whose bit is low sinks from node A in the pulse, so node A loses (63 - d) units,
  and a fixed 31.5 units feed the PMOS source in every pulse, so vbd's lost gate charge no
  longer depends on the code. Four findings shaped it, all from cdac_charge on trial netlists.
  - With the dump switches on lb and the node-A switches on l, a branch met both for a gate
    delay at the pulse end and passed charge between them, which moved code 32 at 0.15 V from
    +0.4 to +2.3 LSB at tt. The path to the dump now turns off as lb falls and on one gate
    after l has fallen.
  - An NMOS pair for the dump lost its tail at 0.15 V, the dump fell to ground and the units on
    it starved (INL 0.63 LSB at 0.15 V, tt). The pair is PMOS.
  - With the code switch next to node A, the bit inverters' edges between pulses reached node A
    through its gate (memory 0.39-0.56 LSB, late charge 1.9 fC at tt). Only the switch on l
    touches node A now.
  - The operating point failed at ss_cold and ff_cold in some of the bench's decks with a node
    left floating between two off switches, with cross-coupled NOR gates for the switch
    sequence, and with the dump pair's tail starved at vdd - 0.2 V. A keeper on each branch's
    middle node, series switches on lb and lbx for the dump path and a wider pair cleared it
    at every corner and node-A level, with the ideal reference and with the bias block.

  cdac_charge at each corner on commits 43b658e and eab1de7, which differ in comments only
  (`signoff sim signoff/sabspread.toml cdac_charge --corner CORNER`), gave:

  | corner | code 32 at 0.15 V / vmid / vdd - 0.2 V (LSB) | INL at the same levels (LSB) | carry DNL (LSB) | code-63 current, seeds 11 and 23 (of nominal) |
  |---|---|---|---|---|
  | tt | +1.25 / +0.20 / -0.47 | 0.15 / 0.011 / 0.003 | 0.11 | 2.06, 1.11 |
  | ss_hot | +2.36 / +0.45 / -0.78 | 0.12 / 0.013 / 0.005 | 0.09 | 1.71, 1.08 |
  | ss_cold | +0.60 / -0.06 / -0.49 | 0.10 / 0.006 / 0.003 | 0.06 | 1.98, 1.05 |
  | ff_cold | +0.98 / +0.08 / -0.51 | 0.21 / 0.014 / 0.005 | 0.17 | 2.49, 1.15 |
  | ff_hot | +2.77 / +0.71 / -0.46 | 0.27 / 0.022 / 0.011 | 0.29 | 1.82, 1.09 |

  The bow is gone: the end-point INL is 0.10-0.27 LSB at worst over the window (0.006-0.022
  at vmid) against 1.64-3.95 LSB with the shared top, and the memory is 0.014 LSB or less. No seed starved the source. Code 32 still
  misses 1 LSB at 0.15 V at tt, ss_hot and ff_hot, because there the code tops run short of
  drain voltage while the source does not, so r12_zero_lsb stays open. The mismatch seeds move
  code 32 by +2.6 to +20.5 LSB, which is the zero trim of design review R22.
  samp_timing (`--at wl=1`, commit fbc707b) kept samp high for 1.626 (tt), 2.366 (ss_hot),
  1.554 (ss_cold), 1.042 (ff_cold) and 1.600 ns (ff_hot) with no overlap, nominal and with
  seeds 11 and 23. The model (`--at wl=1`) read r18_dac_inl_jitter 0.010 (tt), 0.024 (ss_hot) and
  0.022 ps (ff_hot) and a table INL of 0.016, 0.014 and 0.022 LSB. The faulted copy (d4 and d5 swapped)
  gave a carry DNL of 32 LSB at tt. The block grew from 64 to 126 transistors, which lengthens
  every transistor loop run, and the loop bench has not been run with it.

## Loop gain at the lock point (review R19)

- **Pulsed gains over the whole pulse.** The first version of the pulsed pump gain replaced
  the DC currents over the whole up and dn pulse. The pump's pulsed gains differ by 11-12 %
  between up and dn (0.0630 / 0.0561 fC/ps at tt, 0.0641 / 0.0575 fC/ps at ss_hot) while its DC currents
  match within 1 %, so the fractional residue's pulses of several hundred ps carried a
  mismatch that the transistors do not have. In the model bench at commit 7c64742 the jitter
  rose to 3.17 ps at tt and 3.68 ps at ss_hot, with 2.76 and 3.02 ps of it from quantization,
  and the LMS ended at gain word 2 at ss_hot. Fix: each output carries its pulsed gain only
  over the span that was measured and its DC current beyond it.
- **Zero-offset charge.** With the pulsed gains the charge the plant delivers at zero offset,
  (cp_gain_dn - cp_gain_up) pfd_reset, was -0.41 fC at tt against the 0.32 fC measured, which
  moves the static phase offset by about 12 ps, and the sampler trim in the same run ended at
  -32, its rail. Fix: the end of each comparison adds the rest of the measured charge, so a
  comparison at zero offset carries exactly cp_q0 (`test_static_offset_from_the_pump_charge`).

## Pulsed pump deck at ff_cold

- **Operating point.** The fit's pulsed pump deck (the PFD driving the pump with short
  comparisons, node A held) stopped at ff_cold with "Transient op failed, timestep too small",
  naming fb, in the whole run of commit 65392b8, so the model bench gave no figure there. Both
  PFD inputs are low at the operating point and the PFD's keepers leave it without a unique
  solution at that corner. Fix: the deck carries `rshunt=1e10`, as the CDAC decks do. Its
  30 pA at node A is a constant current, which the charge integration removes with the quiet
  current before each comparison. The model bench then ran through at ff_cold (signoff sim of
  commit c72ca74) with every model row met but r18_dac_inl_jitter.


## Whole run over CI's time (two-run form)

- **Cause.** The whole `.ci/run` of commit 49c4456 did not finish within CI's 120 minutes. On
  these cores (2.0 GHz) a time point of the 353-device transistor loop costs 13.1 ms alone (speed
  bench, `make speed`: 330 s for 100 ns at tt, 25168 points, 88 % of it in device evaluation),
  so the 0.6 us integer run took 46 minutes at tt and 91 at ff_cold in a whole run, the 1 us
  fractional run over 90, and the ten loop runs with the two fractional runs alone came to more
  CPU time than eight cores give in 100 minutes. Sparse-matrix solving (KLU) and looser
  Newton tolerances were tried on a short run of the loop deck outside CI and did not shorten
  it materially.
- **Fix.** The loop and frac benches take the specification's two-run form, which it allows
  where a closed-loop run would take over 30 minutes a corner: a settling run with the ring and
  dividers behavioural (benches/lib/settle.py, fitted to the ring's points at the corner's lock
  point) and ten reference cycles of the whole transistor loop (counts, the correction's sign,
  power).
- **Settling run steps.** With the behavioural fb, short runs at tt outside CI with a largest step of 10 or
  20 ps stopped with "timestep too small" just after an fb edge that led the reference (the
  named node the reference driver's), also with a charge tolerance of 1e-18 C, gentler fb edges,
  a resistor in series with fb or gear integration; 4 ps steps forced by breakpoints for 2 ns
  around each reference edge with 20 or 40 ps between them stopped or ran slower than uniform
  steps. A 0.7 us run at 5 ps stopped at 164 ns at tt (signoff sim) and 6 to 10 ps stopped at
  reference edges also with a smooth reference and with the reference driven without the bench
  driver. The deck uses the transistor loop's 4 ps and reruns at 2 ps where a run stops.
- **PFD at the start.** Started with the PFD free, the pump ran from t = 0 to the first
  reference edge and moved node A by tens of mV; the settling run holds pump_en low until a
  quarter period before the first edge, as the sequencer does (R14).
- **Reference source.** The settling runs also stopped just after the corners of the reference's
  PULSE source, which are breakpoints, as the fractional deck with doubled wires had (below,
  "Fractional loop with wire loads x2"). Both runs now take the reference from a smooth square
  with 20 ps edges (tanh of a sine) through the bench driver; with it the fractional transistor
  run with doubled wires ran through at tt (`signoff sim ... frac --corner tt`).
- **ff_cold.** The settling run stopped at the first reference edge at ff_cold with ngspice's
  default charge tolerance and runs with the transistor loop's 1e-17 C there.
- **Step at the start of the settling run.** With fb 100 ps ahead of the reference at the start
  of the 0.6 us settling run, the loop was still settling through the judged window (tt with
  wire loads x2: lock_ppm 45.6, fb - ref spread 29 ps over the window, signoff sim of commit
  765d30c). Most of that was the start's frequency error (next note), not the step.
- **Start off the fitted curve.** The settling run's start vtune came from the line through the
  two local ring points, while the behavioural block runs on the quadratic through them, which
  bows k2 (dv / 2)^2 away from that line at its centre. At tt that put the start 0.5 mV (about
  250 ppm) off the block's own lock point (vtune_pred_v 0.31221 against vtune_final_v 0.31271
  in the whole run of commit 954b044), and the loop pulled that in through the judged window.
  The start vtune is now the quadratic's root (settle.lock_vtune), used by both runs. From an
  aligned start the tt run then read lock_ppm 0.67 (0.015 with wire loads x2, lock_drift_ps
  -0.80): the loop only held lock (signoff sim of the loop bench at tt, run before the step was
  put back). The runs now start with the reference 100 ps late at the first edge, and print
  the time from that edge until fb - ref stays within 5 ps of its final value
  (phase_settle_ns). In the whole run (README) that time is longer than the 0.1 us before the
  judged window, so lock is read on the step's tail; a run that settles before its window
  would be about 0.85 us, 40 % more time in every loop run, which the whole run has no room
  for.
- **frac settling length.** At 0.6 us the fractional settling run read lock_ppm 88.7 at tt
  (92.6 with wire loads x2, signoff sim), still pulling in through the window. At 1.0 us it
  read 10.9 in the whole run of commit 954b044, and it then ran 0.8 us. Its start put fb 100
  to 190 ps early: until the RTL's reset is released the divider counts 24 while the ring runs
  at 24.1. The run now starts fb late by the phase its six reset-word divisions lose and holds
  the pump off until fb has come back onto the reference, and refuses a record whose modulus
  leaves 24 earlier (closedloop.reset_divisions). At 0.6 us that read 51.1 (48.9 with wire
  loads x2), and with the start on the quadratic's root 57.8 (49.6), so the start was not
  what remained: the pump's up and dn pulsed gains, unequal over the modulator's excursions of
  several hundred ps, move the loop's static phase offset, and the loop settles that slowly
  (lock_drift_ps 11.7, signoff sim runs at tt). It runs 0.7 us.
- **Local ring points.** The two ring points 15 mV either side of the first vtune estimate were
  meant to run 24 ns, measured from 12 ns, but measure_points stretches every run by its band's
  time scale, so at ff_cold (band 25) each ran 96 ns at the halved step and the loop bench's
  preparation took 20 minutes there (whole run of commit 954b044). They now run 24 ns.
- **Pump gain deck at 2 ps.** To save time the fit's pulsed pump deck was run with a 2 ps
  largest step in place of 1 ps. In the whole run of commit 954b044 the model bench then failed
  with wire loads x2 at ss_hot (the fit found fewer than two measured offsets of each sign) and
  at ss_cold (a ring point at the moved lock point stopped on a singular matrix), where the
  run of commit 65392b8 at 1 ps had gone through. The deck is back at 1 ps.

## Crossings of the ranges

The figures below are from the run of `make crossings` of commit f16e21b (doc/crossings.md) at
the four crossings of benches/crossings.toml. Every bench ran at every crossing.

- **CDAC zero code with fast passives.** At ss_hot_fast_rc (rfac and cfac 0.8) code 32 is off
  by 2.74 LSB (INL 3.88 LSB), against 1.22-1.68 LSB at the five corners in the whole run of
  doc/results.md (row r12_zero_lsb). The DAC pulse shrinks with the RC product to 0.965 ns and
  the LSB to 0.787 fC, while the zero-code error does not shrink with them. It also missed at
  ss_cold_rc_swap (1.16 LSB) and ff_hot_low_vdd (1.24 LSB, INL 3.37 LSB). Not fixed, so
  r12_zero_lsb stays on signoff/pending and the crossings have their own row there.
- **Bias current follows R and temperature.** The beta multiplier's current is about
  proportional to absolute temperature over Rb. The five corners pair high rfac with hot and low
  rfac with cold, which cancels it (20.0-22.9 uA in bias_start, doc/blocks_measured.md). The
  crossings do not, and give 12.4 uA at ss_cold_rc_swap, 13.1 uA at ff_cold_slow_rc and
  29.1 uA at ss_hot_fast_rc. The pump and the CDAC copy this current. cp_match and cdac_charge
  feed an ideal 20 uA, so neither sees the change, and the model and loop benches, which would,
  were not run at the crossings. Not fixed, and listed on signoff/pending.

## Calibration under threshold mismatch

With threshold mismatch drawn on the pump, the CDAC and the sampler (35 mV over the square root
of the fins, seeds 1 to 3), the model's calibration converged at none of the three seeds
(`mismatch_cal_failures` = 3, model bench at tt with both wire loads, commit 5039e84). The trim
sat on a rail (+31 or -32 ps) where the gated phase offset asked for +268, -84 and -46 ps, and
the gain word ended at 61, 8 and 3 against ideals of 9.5, 24.5 and 36.6 (doc/model.md).

- **Cause.** The static phase offset that the 6-bit trim must take out comes mostly from the
  CDAC's code-32 charge and the pump's up/dn mismatch, and mismatch moves both far beyond what
  the trim covers. Code 32 is the difference of 32 source units (the Npd/Npo mirror of the code
  sum) and the 31-unit sink Nk, all copied from Nref. Every one of these mirrors runs at low
  overdrive, so a threshold offset of a few mV moves the copied current by several percent, and
  that error scales the whole 32-unit current rather than one LSB. The seeds moved the code-32
  charge by +5.9, -9.2 and -4.7 fC (4 to 7 LSB of 1.38 fC) from its nominal -0.86 fC. The pump
  is built the same way (Npcp2 and Nndi2 copy the reference into the sink that `up` steers),
  and its up current ended 31 % below, 42 % below and 31 % above nominal at the three seeds.
  The LMS then sees one-sided decisions on gated edges and walks the gain word off (doc/model.md, LMS).
- **Fix (open).** Take the offset out where it arises: a zero-code trim of the CDAC (a few
  switchable sink units beside Nk, set in integer mode, where the DAC sits at code 32 every
  cycle, from the sampler's decisions before the trim and the LMS start), and an up/dn trim or
  larger, higher-overdrive mirror devices in the pump. A wider sampler trim alone does not
  serve, because the offset scales with the gain word that is being calibrated (design review
  R12). Until then the calibration is not shown to work on mismatched blocks, and the row that
  would hold `mismatch_cal_failures` at 0 is not in the sign-off configuration.


## Model bench with wire loads x2

- **Pulsed pump deck read fb late.** In the whole run of commit af082d2 the model bench
  stopped with wire loads x2 at ss_hot: the fit's pulsed pump deck measured fb - ref of 27.8 ps
  at a requested 0, so every comparison but the one at -40 ps read fb late and the fit found
  fewer than two offsets of each sign. The fb driver (a kit inverter into 4 fF of wire and the
  PFD's input) lags the ideal reference source, most at the slow hot corner with doubled
  wires. Fix: a record without two offsets of each sign is run once more with the requested
  offsets moved back by the lag it measured at zero (benches/lib/fit.py, pump_gain).
- **Singular matrix inside gmin stepping.** In the same run at ss_cold with wire loads x2 a
  ring point's log held "singular matrix" (at the retimer's node) between "Starting dynamic
  gmin stepping" and "Dynamic gmin stepping completed"; the point had run to its end from the
  stepped operating point, but the ring-curve reader refused the log. It now takes a singular
  matrix within or just before a gmin stepping that completes as part of that search, as the
  duty bench already did for its own runs, and still refuses one that is not followed by the
  completion (tests/test_duty.py).
- **Lock point outside the local spans.** With the reader mended, the ss_cold run with wire
  loads x2 (`signoff sim ... model --corner ss_cold --at wl=2`, commit b5cb35f) went on to stop
  in the fit's local slopes: each of four rounds measured two ring points around the model's
  lock point in band 4, and the lock point found with them still fell outside, or within 2 mV
  of an end of, the new span (0.2463 V). Its cause and fix are in the next section. The ss_hot run with wire loads x2 went through with the pump
  deck's second pass (same commit).


## Local ring points at ss_cold with wire loads x2

- **Cause.** The fit measures two ring points 15 mV either side of each model lock point and
  repeats until every lock point lies at least 2 mV inside a span of its band. At ss_cold with
  wire loads x2 (signoff sim of commit 93f3586, figures from the mended run's params.json) the
  first span in band 4 (0.2169-0.2469 V, around the window-curve lock point 0.2319 V) moved the
  ratio-24 lock point to 0.2530 V and brought ratio 24.1 from band 3 into band 4 at 0.2463 V.
  The second span (0.2380-0.2680 V) held both lock points well inside, but the coverage check
  took the narrowest span holding a point, and with spans of equal width that was the first one,
  in which 0.2463 V lay 0.6 mV from the end. Every later round measured the same two points
  around 0.2463 V again, so the fit stopped after four rounds.
- **Fix.** A lock point is judged against the span of its band that holds it farthest from
  either end (model/params.py, local_span), which still requires two measured points of one run
  either side of it (tests/test_model.py, tests/test_fit.py). In `signoff sim
  signoff/sabspread.toml model --corner ss_cold --at wl=2` of commit 2182945 the fit ended after
  two rounds of local points, with the lock points at 0.2541 V (ratio 24) and 0.2463 V (ratio
  24.1) bracketed by the second span, and the bench printed every model row.
- **Left open.** The pulsed pump deck still runs at the ratio-24 lock point of the window
  curves, before the local points move it (0.2319 V against 0.2541 V here).

## Logic through the flow

- **KLayout DRC items the router does not see.** On the routed logic (the run in `build/flow`,
  doc/flow.md) the detailed router and the antenna check ended at zero violations, while the
  kit's KLayout deck (`make flow-drc`) reported 212 items: 178 at the top level in M1 (M1.S.2,
  M1.S.6), V1 (V1.S.4) and M4 (M4.S.3, M4.S.5), 29 inside the kit's own cells and 5 inside the
  power grid's via cells. Cause of the top-level items not found yet. Not fixed, and the deck is
  not in the flow bench because of its 28 CPU-minutes.
- **The flow under `make test`.** In the first whole run with the flow bench (`.ci/run` of
  commit 71eb099, stopped at 31 minutes) the bench stopped after the floorplan: the flow's make
  found no rule for 2_1_floorplan.sdc. `make test` runs with -j and -k, and its flags reached
  the flow's own make through MAKEFLAGS, which then built the floorplan's targets apart from the
  step that writes that file as a side effect. With MAKEFLAGS="-k -j3" the old script stops in
  the same place and the mended one goes on into placement. flow/run.sh now clears
  MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow (commit 47e7335).

## Step from the loop run

- **Start placed by the driver's delay alone.** The first form of the integer settling run's
  start moved fb by the reference driver's delay, measured from a short run of the same deck
  (19.7 ps at tt), and the runs' own steps then read 82.5 ps at tt and 76.4 ps with wire loads
  x2 (`signoff sim` of the loop bench on the working tree before the step rows were
  committed): the behavioural fb's edge at the PFD also lags its own start. The short run now
  starts fb on the reference source's edge and reads the offset of both edges at the PFD
  (`start_offset_ps`), and fb's start is moved by that.
- **Window before the settling.** At 0.95 us the tt run with wire loads x2 settled in 464 ns
  and its judged 0.5 us started 18 ns before that (`settle_margin_ns` -18, same runs). The
  settling run is 1.05 us, and row `settle_before_window` holds the margin at zero or above.
- **ff_cold at 4 ps.** The 1.05 us settling run at ff_cold stopped at 260 ns, the 33rd
  reference edge, with "timestep too small" at the reference driver's inner node, and was run
  again whole at 2 ps, which more than doubles its time on the whole run's critical path. A
  3 ps run and a 4 ps run with gear integration of the same deck, both outside the bench, ran
  through and agreed on lock and spur; the ff_cold settling run now starts at 3 ps with trap
  integration, as at every other corner, and keeps the 2 ps rerun.
- **Settling longer with the full step.** With fb 100 ps ahead at the PFD the 1.05 us runs
  settled in 464 ns at tt and 528 ns with wire loads x2 (`settle_margin_ns` 82 and 18, `signoff
  sim` of the loop bench at tt of commit 86098b4), and in the earlier whole runs ss_cold took
  about 12 % longer than tt. The doubled-wire tt run's step was also refused: its record held
  the settling band for less than its settling time, the first rule against a record that ends
  on a tail. The tail is the loop's slow R1 C1 mode, which still moves e by 3.5 to 4.7 ps over
  the judged window, so the run's final value is an estimate. The settling run is 1.15 us, the
  record must hold the band for half its settling time, and the model's record is cut to the
  run's cycles and read the same way, so both final values carry the same truncation.
- **Final value on the tail.** Read against the mean of its last 20 cycles, the step's settling
  matched the model within 11 % at every step corner, but that mean still sits 1-2 ps off the
  final value on the slow tail, and the tail lingers near the 5 ps band's edge, so a ps moves
  the settling by tens of ns. The final value is now the asymptote of an exponential fitted to
  the last 0.5 us, and the bench checks that the same fit on the model's own record lands
  within 0.1 ps of the model's value before the step (0.001-0.009 ps, `step_final_fit_error_ps`;
  the mean of the last 20 cycles misses it by 0.3-1.0 ps on the same records, so the check
  refuses that estimate at every step corner, tried once on the whole run's records).
  In the whole run of commit 46ef037 the runs then settled in 536 ns at tt, 592 ns with wire
  loads x2, 480 ns at ff_cold and 552 ns at ss_hot, against the model's 496, 568, 496 and
  312 ns: step_settle is met at tt and ff_cold and missed at ss_hot by 43.5 %, as the twin-run
  step bench had found (38.7 %). The run is 1.2 us, so that the doubled-wire runs also settle
  before their window (at ss_cold with wire loads x2 the window starts on the settling edge).
- **Why the model settles fast at ss_hot.** In the first cycle after the step, where the
  filter's proportional path acts alone, the model takes back 6.11 ps at ss_hot against the
  transistors' 2.29 ps, 2.7 times as much, while at tt the two take 3.78 and 3.18 ps
  (`step_first_cycle_model_ps` and `step_first_cycle_ps`, `signoff sim` of the loop bench at
  tt and ss_hot of commit 7877581, which gave the whole run's step figures to the digit). The
  peak, set over the next cycles by the charge on C1, still agrees within 7.6 %. So the model's
  proportional path (the charge a 100 ps comparison delivers through R1 and the sample onto
  C3) is too strong at ss_hot. Not mended: the next step is to measure the charge of one
  100 ps comparison in the pulsed pump deck at the corner and compare it with the model's
  cp_gain, since at ss_hot the PFD's short pulses lose part of their width to the pump's
  slower switching.

## Ten transistor cycles that can fail (review R21)

- **Released reference crept.** The transistor run's reference takes its phase from a clock
  node that follows the time until fb's edge sets a latch. The latch, a 1 fF node charged
  once, sagged under the simulator's shunt conductance (rshunt 1e10 Ohm), so the clock node
  crept on and the reference's period came out 3 ps long (`signoff sim` of the loop bench at
  tt, before the fix). Over nine periods fb - ref then read 27 ps short of the loop's
  correction, and the vtune move, driven by the wider pulses, read 31 % above the settling
  run's. The latch now holds itself at 1 with a second, regenerative term, and the bench's
  reference periods are within 0.02 ps of 8 ns.
- **Free-running offset at ss_hot.** After the fix, `signoff sim` of the loop bench at ss_cold
  met `tr_agreement` (15.5 %) and at ss_hot missed it (33.7 %: net correction 59.6 against
  70.6 ps, vtune move 1.14 against 1.72 mV). At ss_hot the transistor ring, released at the
  settling run's start vtune, runs 441 ppm slow (`tr_free_ppm`; -193 at ss_cold), because the
  local ring points that set that vtune are taken while the ring still drifts (review R25).
  Taking the drift out of fb's edges is not enough: the loop also responds to the phase that
  the drift adds, and acts less on a 100 ps step that the drift has already shrunk by 32 ps,
  so both the net correction and vtune's move come out short. With the ring's bleed resistors
  (R25 below) the local points lie within 5 ppm of the settled ring, yet the released ring
  still ran -241 ppm off at ss_hot and +191 ppm at ff_cold (pending `tr_free_offset`), and
  `tr_agreement` read 22.5 % at ss_hot and 34.7 % at ff_cold (`signoff sim` of the loop bench
  at commit e85dea0). The bench now adds the loop's answer to the drift, from the settling
  run's own step response, to the settling run's figures, and takes out of the drift the part
  that follows vtune's sag on the hold capacitor while the PFD is held, which does not go on
  once vtune is sampled from node A. In the spec checks of the run of commit daf3c81 the
  agreement is 8.1 % at tt, 3.2 % at ss_hot, 9.4 % at ss_cold, 22.3 % at ff_cold and 2.0 % at
  ff_hot (1.5-17.2 % with wire loads x2), and fb - ref at the release is 98.0-99.9 ps.
- **A fault that reran five corners in a row.** The planted fault `vtune_decoupling` was first
  aimed at `tr_agreement`, a row at every corner. signoff reruns a fault's row at each of its
  corners with one worker, so the loop bench ran five times in a row, about 65 minutes after
  the 64 of the spec checks. The run of daf3c81 was stopped after the fault had failed the row
  at tt (98.4 %). The fault then targeted `tr_agreement_wl2`, the same row at tt with wire loads
  x2 (4.8 % in that run); its 20-25 minute loop run was still the longest part of the faults'
  phase when the whole CI passed 120 minutes, and the fault now targets the open-loop
  polarity row `r1_polarity`, a run of a few minutes at tt.

## Ring drift after start (design review R25)

- **Cause.** Every band capacitor of the ring is switched by an NMOS at its ground side, so an
  off switch leaves the capacitor's bottom plate floating. The operating point puts that plate
  near ground, and once the ring runs the plate swings about its start level and its mean
  charges up through the off switch for more than 100 ns. The off capacitor's load on the ring
  follows the plate's level, so the ring kept slowing with vtune held. Ring-only runs at tt
  with the loop's loads, saving the candidate nodes, showed the off plates' mean moving with
  the ring's period, while the CML input coupling, the tap's coupling and the bias nodes
  settled within a few ns. Starting the off plates at their late level through initial
  conditions removed most of the drift.
- **Fix.** A bleed resistor across every bank capacitor, 1 M for the unit and scaled down with
  the weight (blocks/vco.sp). The plate then starts at its node's mean from the operating
  point and stays there, while its time constant of about 14 ns keeps the off capacitor
  floating at the ring frequency. An on switch carries about 0.3 uA a unit through it.
- **Check.** The osc bench runs the ring for 100 ns at the band and vtune nearest 3.0 GHz and
  prints the change from 12-24 ns after start, where the loop bench takes its local ring
  points, to the last 20 ns (row ring_drift, at most 20 ppm). The ring without the bleed read
  -81.67 ppm, and -661.76 ppm from its points' window, at tt (`signoff sim` of the osc bench
  of commit 5bf63ec on the ring of commit 809548e). With it, `signoff sim` of commit 5bf63ec
  read:

  | corner | ring_drift_signed_ppm | wire loads x2 | ring_points_error_ppm | fmin_ghz | fmax_ghz | lowest overlap_pct |
  |---|---|---|---|---|---|---|
  | tt | -1.35 | -1.22 | -11.21 | 1.2095 | 6.4582 | 49.88 |
  | ss_hot | -5.08 | -4.68 | -41.18 | 0.721 | 3.8666 | 35.53 |
  | ss_cold | -2.00 | -1.49 | -32.74 | 0.780 | 4.5138 | 51.83 |
  | ff_cold | -0.35 | -0.78 | -2.62 | 2.1488 | 10.796 | 55.78 |
  | ff_hot | -2.90 | -2.17 | -16.30 | 1.9521 | 9.2235 | 44.35 |

  The range figures moved by 0.4 % at most against the whole run of commit 46ef037.
- **Left open.** The 64 tuning points, and the fit's ring points, which use the same 2 ns runs,
  are still taken while the ring starts (ring_points_error_ppm above). That error is small
  against the tuning rows' margins, but the fit's lock points carry it.


## Bias copies under threshold mismatch (design review R24)

The pump's and the DAC's reference currents came from 4-fin copies of a 4-fin diode, and the
beta multiplier's PMOS mirror was 4 fins a side. No run drew mismatch on the bias block, so the
model's bandwidth rows saw the nominal pump current only.

- **Cause.** At the stated sigma (35 mV over the square root of the fins) a 4-fin device is
  offset by about 17.5 mV, and both the copies and the core turn such an offset into tens of
  percent of current. The core is the larger part, because an offset between Nn1 and Nn2 or
  between Np1 and Np2 enters the beta multiplier's Vgs difference directly.
- **First attempt.** 32-fin copies on 100 mV of degeneration, with a 32-fin degenerated diode
  and an unstacked 8x core, matched the copies well in operating-point runs outside the
  benches, but the core then ran in weak inversion, where its current rose with temperature,
  process and supply together and left the 20-23 uA window of the five corners. It was not
  committed.
- **Fix.** Four-deep stacks of 32 fins for the diode, the core's 8x device and both copies,
  which keep the core near moderate inversion, 50 mV of degeneration under the diode and the
  copies, and a 128-fin PMOS mirror on 100 mV (doc/blocks.md, bias). The model bench now draws
  mismatch on the bias block and holds each seed's bandwidth and peaking to the specification
  (doc/model.md, Bias under mismatch).

## The whole transistor loop (make loop-transistor)

- **Runs too short to settle.** The first `make loop-transistor` (commit 71478d5) ran 1 us after
  the release, sized from the settling runs' 440-584 ns. The whole transistor loop settled the
  start step in 600 ns at tt, so its window began 104 ns too early, and at ss_hot and ss_cold
  the step had not settled well enough before the end for the settling time to be read. The
  bench then recorded no figure for those runs. The runs now go on 1.8 us after the release,
  and a run whose step does not settle still records its lock window, marked as a failure.
- **Time step at ff_cold.** The 3 ps run at ff_cold stopped on a time step at fb after 503 ns
  (about 25 minutes lost). ff_cold now starts at 2 ps.
- **The whole loop settles later than the settling run.** In the record of commit f157ed4, the
  step settles within 5 ps in 584 ns at tt, 760 ns at ss_hot, 736 ns at ss_cold and 432 ns at
  ff_hot. The settling runs of the whole run of commit daf3c81 settled the same step in 512,
  440, 584 and 472 ns. The gap is largest at ss_hot, where the transistor ring starts furthest
  off its target (`tr_free_ppm` -241 ppm, against +19 at tt, -145 at ss_cold and +44 at ff_hot;
  pending `tr_free_offset`). A ring that starts off its target adds a frequency step to the
  phase step, and the whole loop settles that through the filter zero (R1 C1, 336 ns), while
  the settling run starts on its fitted curve's lock point. Lock, the spur and fb - ref in the
  window agree with the two-run form: 0.3-1.8 ppm, -83.2 to -91.1 dBc and -14.6 to +2.5 ps,
  against 3.7-5.4 ppm, -84.3 to -91.2 dBc and -12.6 to +3.8 ps. The step rows compare the model
  with the settling run, as the specification's two-run form allows, and the whole loop's
  longer settling stays on `signoff/pending` (`whole_loop_settling`).
- **A tail too flat to fit at ff_cold.** At ff_cold (2 ps steps, 99 minutes) the loop locked
  (0.07 ppm, -82.1 dBc), but its settling time was not read: over the last 0.5 us fb - ref moves
  by less than a picosecond, and the fit of an exponential tail, which gives the final value
  that settling is measured against, put its time constant at the end of its search grid, so
  the measurement refused the record. The record lists the run as a failure.

## A planted fault that read as a crash (cdac_bit_swap at ss_cold)

- **Failure.** In the clean-clone `.ci/run` of commit 2a0980f the fault `cdac_bit_swap` was not
  caught: at ss_cold its cdac_charge run of mismatch seed 23 stopped the bench with "singular
  matrix: check nodes xdac.lm and vsup#branch", so the carry row had no value instead of a miss.
- **Cause.** The bench refused any line naming a singular matrix. In that run ngspice met it
  while gmin stepping for the operating point; both gmin methods failed and source stepping
  then completed, and the transient ran from that point. The unpatched design's operating point
  at the same seed is found by gmin stepping alone.
- **Fix.** The log reader shared with the ring benches (`recovered` in benches/lib/ringcurve.py)
  takes out an operating-point search that ends with any of ngspice's stepping methods
  completed, and cdac_charge reads its logs through it; a search whose last method fails stays
  an error (tests/test_duty.py). Rerun with `signoff sim` of cdac_charge at ss_cold on a copy
  with the patch: carry DNL 32.0 LSB against 0.5, zero 16.5 LSB, so the fault is caught.

## A sampler trim that only the model had

- **Failure.** The model moved the sampler's threshold by `bb_trim` steps of 1 ps, but the drawn
  sampler has no trim input and `bb_trim` had no pin on the loop. With the plant's threshold held
  at the sampler's measured offset, as the circuit holds it, the model bench gave 5.85 ps of
  jitter at tt, 9.99 at ss_hot and 7.63 at ff_hot against 5, the cold start at ratio 26.4 took
  9.8 us at tt, and the gain word of the jitter run ended at 53-61 against charge-balance words
  of 4.1-29.9, with the trim on its +31 rail at every corner (`signoff sim` of the model bench at
  commit cc9b496, row `lms_word_error` 26.8-54.9 words against 6).
- **Cause.** The pump's and the CDAC's charge at zero phase hold the locked loop 4-43 ps off the
  sampler's threshold (`calibration_offset_ps` in the same runs), and the CDAC's part grows with
  the gain word. The gated decisions were then one-sided and the sign-LMS walked the word up,
  which moved the offset further.
- **Fix.** The offset loop now moves the loop instead of the sampler. `residue` subtracts
  `bb_trim` / 256 of a ring period from the requantiser's input, so the DAC carries a standing
  charge, finer than its LSB through the error feedback, and the locked phase moves about 1.3 ps
  a step onto the sampler's own threshold (+-41 ps over the 6-bit range). No transistor changes,
  and integer mode keeps code 32. The model runs its requantiser one division at a time with the
  same trim, and a sampler trim in transistors (first attempt above) is no longer needed.
- **Runs with the gain held.** The frozen-gain jitter runs and the gain-word sweep of the study
  took their record 500 or 1000 cycles after lock, while the offset loop was still ramping, and
  read the ramp as in-band phase noise (the canceller's R1 test showed more in-band noise with
  the canceller on than off). They now start their record 4000 cycles after lock, and the R1
  test holds the offset loop still, because with the code forced it could not act.

## A whole sign-off past CI's time

- **Failure.** The CI run of commit 096cf5c did not finish in CI's 120 minutes. The clean-clone
  `.ci/run` of commit b80ae02, with nothing else running on this machine's 8 cores, took 170
  minutes: spec checks 7956 s, the six planted faults 2250 s.
- **Cause.** The locked limits judge every binding row at five corners and again with wire loads
  doubled, so the loop bench (settling run of 1.2 us at a 4 ps largest step) and the model bench
  (the whole fit) each run ten times. The eight job slots hold up to three ngspice processes
  each, and each job ran 1.5 to 2 times longer than alone (README, Simulation time). The faults
  run after every spec check with one worker each.
- **Fix so far.** Commit b80ae02: the doubled-wire runs leave out the transistor run, frac's
  CDAC-off companion, the model's mismatch seeds and calibration runs and the osc drift run
  wherever no row reads them; the model fit's 96 ring points run on two processes; the planted
  fault `vtune_decoupling` is aimed at `r1_polarity` instead of the 20-25 minute loop run of
  `tr_agreement_wl2`. After that run, cdac_charge runs its three node-A decks side by side,
  since `cdac_bit_swap` reruns it at five corners in a row. About half of the run's processor
  time still has to go (signoff/pending, `ci_time`).

## A whole sign-off past CI's time, second pass

- **Cause.** Through the spec checks of that run all eight cores were busy, so the run's length
  is its processor time: what had to go was simulated time points, not waiting.
- **Larger steps in the settling run.** Short reruns of the integer settling deck
  outside CI with a larger largest step (6 to 16 ps) and a charge tolerance of 1e-15 to 1e-17 C,
  with gear integration, with breakpoints before each reference edge, with an RC before the
  reference driver or in series with fb, with a capacitor on the driver's inner node, and with
  the driver's first inverter taken out, all stopped with "timestep too small" at some corner,
  at the reference driver's inner node or at ref, just as an fb edge came, within the first
  100 ns at ff_cold and after a few hundred ns at tt. Where they ran they took about half the
  time points and fb - ref agreed with the 4 ps run within half a picosecond. One setting ran
  through: a charge tolerance of 1e-16 C with trtol = 1 (the truncation-error control then also
  sees the PFD's, pump's and driver's small nodes) at an 8 ps largest step. Reruns outside CI of
  the ten integer settling decks of the b80ae02 run with it all ran their 1.2 us, with far fewer
  time points, and fb - ref agreed with the 4 ps runs well inside the 5 ps settling band. The
  integer settling run now tries it first and falls back to its former steps on a stop
  (settle.FAST_STEP, FAST_TOLERANCE); the co-simulated fractional runs keep their steps. In
  the clean-clone `.ci/run` of commit 18d63e5 all ten integer settling runs ran through at
  8 ps, and the loop rows moved little against the 4 ps runs of commit b80ae02 (lock 2.7-4.9
  against 2.5-5.1 ppm, the spur -82.7 to -94.1 against -82.6 to -93.5 dBc); the settling time at
  ss_hot read 520 ns against 528, so step_settle came to 20.0 % there, on its limit.
- **Decks driven by PWL sources.** The pulsed pump deck (1 ps steps), the CDAC decks of the fit
  and of cdac_charge (4 and 3 ps) and samp_timing's runs (2 ps) get all their edges from PWL
  sources, whose corners are breakpoints. With a charge tolerance of 1e-17 C the truncation-error
  control holds the step small across each edge, and a 5 ps largest step then bounds only the
  quiet part of a cycle (`bench.PWL_OPTIONS`, `bench.PWL_MAXSTEP`); a deck that stops reruns at
  its former step. At 10 ps samp_timing's runs stalled on the bias block's inner node n1 (two of
  three at ff_cold, `signoff sim`), at 5 ps none did at tt, ss_hot and ff_cold. In `signoff sim`
  of the model bench at tt the pump deck took 30 s against 239 s in the run of commit b80ae02
  and the whole fit 13.4 minutes of one core against 22.4; at ff_cold 22.6 against 34.3.
  cdac_charge read zero_lsb 1.2474 and carry_dnl_lsb 0.1119 at tt against 1.2475 and 0.1134
  (at a 10 ps step).
- **Ring survey.** The osc bench's 64 points and the model fit's ring curves and lock points run
  with the same charge tolerance and a 6 ps cap (`ringcurve.SURVEY`, doc/benches.md). The loop
  benches' band picks keep ngspice's defaults, so that the settling run's behavioural ring and
  the transistor run's ring are read alike. The survey first also cut each point's window to
  0.8 ns after 0.8 ns of start-up at band 0; in the clean-clone `.ci/run` of commit adb05c8 the
  osc and model benches at ss_hot then failed, "only 2 edges" of the tap in band 0's window at
  the top of the control window, and the run was stopped. The points keep the 1.2 ns window.
- **Flow.** A flow run with the core utilization at 30 % and the placement density at 0.45
  (45 % and 0.60 in flow/config.mk) spent as much processor time in detailed routing; not kept.
- **Outcome.** The clean-clone `.ci/run` of commit cff980b, still at a 4 ps settling step, was
  read while it ran and stopped 78 minutes in: its settling runs had taken 44 minutes each at
  tt and ss_hot beside the transistor runs and step fits, which held the cores. With the 8 ps
  settling step the clean-clone `.ci/run` of commit 18d63e5 took 76 minutes in all on this
  machine with nothing else running: spec checks 4004 s, the six planted faults 558 s. Its
  loop runs took 22-24 minutes at wire load 1 (39 at ff_cold, whose transistor run reran at
  3 ps) and 15-17 with doubled wires, the model fits 8.8-16.6 minutes of one core, the osc runs
  5-12 minutes and samp_timing and cdac_charge one to two (README, Simulation time).

## A CDAC deck's operating point at ss_cold with doubled wires

- **Failure.** In the clean-clone `.ci/run` of commit c48c9ca the model bench failed at ss_cold
  with wire loads x2: the fit's cdac_table deck, node A held at 0.2211 V, stopped at ngspice's
  first time point ("Timestep too small; initial timepoint: trouble with node iref_dac") at
  every step of its ladder, after gmin and source stepping had both failed to find the
  operating point. The bandwidth to ssc rows with doubled wires went unmeasured there.
- **Cause.** With rshunt = 1e10 Ohm the bias block's operating point does not converge at that
  corner and node A level; a smaller time step cannot help a failed operating point.
- **Fix.** fit.cdac_cycles reruns a deck whose first time point fails with rshunt = 1e9 Ohm, as
  the fit's other bias decks use (`bench.failed_operating_point`): 0.2 nA into node A, about
  2e-18 C a cycle against the DAC's femtocoulombs. Source stepping then completes. In the
  clean-clone `.ci/run` of commit 18d63e5 the model bench ran at every corner and wire load.

## Two ring-curve runs writing one start-up file

- **Failure.** In the clean-clone `.ci/run` of commit c8240b2 the model bench failed at ff_cold
  with wire loads x2: the first of the fit's two ring-curve runs stopped at once with "Unknown
  model type bsimcmg_va" and "Unable to find definition of model pmos_slvt", while the second,
  started in the same second, ran through. The same design had run through at that corner in
  the run of commit 18d63e5.
- **Cause.** The two runs (`RING_RUNS`) share the fit's folder and each wrote its `.spiceinit`
  by truncating the file in place, so one ngspice could read it empty and start without the
  OSDI model.
- **Fix.** `bench.write_spiceinit` writes the file whole under a name of its own and moves it
  into place, and `ringcurve.write_spiceinit` calls it, so a reader sees either the old or the
  new whole file.
