# sabspread blocks

The loop is built from eleven blocks, each a hand-written SPICE subcircuit in `blocks/` on the
ASAP7 BSIM-CMG devices. Ports, polarity and wire loads are fixed in doc/interfaces.md. The
sections below say how each block works and why it is built as it is. The reasons for single
sizes sit beside the devices in the block files.

Measured figures come from two places, and each figure below names its bench:

- The block benches (cp_match, pfd_deadzone, divchain, retime_margin, bias_start), which
  `make blocks` runs at the five corners and reports in doc/blocks_measured.md with each run's
  folder and date.
- The CI benches (osc, loop, frac, polarity, logic), reported in doc/results.md.

Figures quoted here are from the `make blocks` run of 2026-12-20, 16:37-17:04 UTC, that
doc/blocks_measured.md reports, unless another bench is named. A block without such a bench
says so.

## pfd

The PFD is a tri-state detector with a NOR reset (32 devices). Each side is a resettable,
edge-triggered cell with its data input tied high.

- Node x is precharged through the clock's PMOS while the clock is low, and cleared while reset
  is high. It stays low after a reset until its clock has been low again, which gives the edge
  triggering.
- Node y is NAND(clock, x) with a keeper. It falls on the clock's rising edge when x is high and
  then stays low whatever the clock does, until reset clears x. An NMOS gated by the cell's own
  output holds y low, and a series PMOS gated by the same output cuts the clock's pull-up.

The keeper is needed because fb is a pulse about one ring period wide. A cell that held its
state only while its clock was high lost the fb edge as soon as fb fell (doc/failures.md, "PFD
forgot fb"). The precharge of x also goes through a PMOS gated by reset, so a clock that is
already low again cannot fight the clear device. Because the cells hold their state, a DC
operating point can settle with one of them set, and every bench with the PFD starts it idle
with initial conditions on x and y (doc/failures.md, "PFD state at the operating point").

The outputs are chosen for the current-steering pump. On the reference side upb is the cell
node itself and up = NOT upb. On the feedback side dn = NOT y and dnb = NOT dn. The d-side
switch of each pump pair then leads its a-side switch by one stage on both pairs, so both pairs
switch alike and the charge that a balanced comparison leaves on node A is small.

Reset is rst = up AND dn = NOR(upb, yd), taken straight onto the two clear devices with no delay
chain. The reset delay comes from the NOR's two series one-fin rvt PMOS, the one-fin rvt clear
devices and 0.45 fF on rst. We used rvt there because at 0.7 V its delay grows less from
ff_cold to ss_hot than that of slvt or lvt, as its threshold rises in the cold. The window
signal is win = up OR dn = NAND(upb, yd), high from the first edge of a comparison until reset.

pfd_deadzone drives the PFD and the pump from a reference with 20 ps edges and an fb from an
inverter, at offsets from -100 to +100 ps (1 ps steps within 5 ps), with node A held at vmid.
It prints the pump gain over +-100 ps (`gain_ua`), the smallest gain of a 1 ps step within
+-5 ps relative to it (`small_gain_ratio_min`, below 0.5 would be a dead zone), whether the net
charge falls at every step (`charge_monotonic`), the up, dn and win pulse widths at zero offset
(the reset delay) and the offset of zero net charge (`zero_charge_lag_ps`). In the run the
charge fell at every step at every corner, and the smallest local gain was 0.89 of the wide
gain (ff_cold), so there is no dead zone. Zero net charge came at fb 4.0-6.9 ps after ref.

The plan asks for a reset pulse of 40-80 ps. The up pulse at zero offset was 45 ps at ff_cold,
70 ps at tt and 110 ps at ss_hot. Gate delay spreads too much between ff_cold and ss_hot to
hold both ends, and the item stands on `signoff/pending` as `pfd_reset`.

## bbpd

The bang-bang phase detector is a true-single-phase-clock flop clocked by ref that samples fb,
with a clocked keeper on its state (15 devices). At ref's rising edge the flop takes fb's level.
fb already high means fb rose first, so early = 1. early is valid shortly after ref's rising
edge until the next one.

- Stage 1 sets n1 = NOT fb while ref is low. Once ref is high n1 can only fall.
- Stage 2 precharges n2 while ref is low. At ref's rise n2 discharges if n1 is high (fb low).
- Stage 3 sets q = NOT n2 while ref is high and is off while ref is low. Its clocked device sits
  on top (at q), so the node below it is emptied every cycle and carries no memory of the last
  decision.
- The output inverter gives early = NOT q and drives the 20 fF logic line.
- The keeper holds q while ref is low. Its pull-up is clocked by ref and its pull-down is cut
  when n2 falls, so it never fights the evaluation.

An unclocked keeper and a clocked device at the bottom of stage 3 made the decision depend on
the previous one by a few picoseconds (doc/failures.md, "Sampler hysteresis"). The decision
point is set by the 3-fin input NMOS against the 4-fin evaluation stack. It is meant to sit
near the PFD and pump's zero-charge offset (`zero_charge_lag_ps` of pfd_deadzone), so that the
calibration's early decision and the pump's balance agree. No bench of `make` or CI measures the
sampler's decision point yet.

## cp

The charge pump is a current-steering design with a buffered dummy branch (20 devices). By the
polarity table of doc/interfaces.md, up sinks Icp from node A and dn sources Icp into it.
Icp is three times the reference current at ibias, 60 uA for the 20 uA design reference.

The consumer diode at ibias sets the gate of the PMOS source directly, and a 1:1 PMOS copy feeds
an NMOS diode that sets the gate of the NMOS sink. Every current device and diode is a stack
of two devices on one gate, with the top (output-side) device at twice the width.

- On the PMOS side the top device is lvt on an rvt bottom device. The top needs less gate
  drive, so it holds the middle node far enough from the gate to keep the bottom device
  saturated, and the source's output conductance falls.
- On the NMOS side both devices are lvt.
- The PMOS top devices have their body on their own source (their own n-well). With the body on
  vdd the benches' operating point met singular-matrix warnings at the top device's internal
  drain node, which fail a run.
- The source's bottom device has 61 fins, not 60, which centres the up/dn match at vmid at tt.

There is no replica loop, so the match rests on the mirror ratios and these output
conductances. While a switch pair steers away from node A, its current flows into the dummy
node d. A five-device OTA in unity gain holds d at node A's voltage, so the sources' drains do
not jump when the pump steers, and a 1 pF capacitor holds d through a one-sided pulse. preset
closes an NMOS switch from node A to vmid.

cp_match holds node A at nine points across the control window (0.15 V to vdd - 0.20 V) and at
60 mV beyond each end, and measures the up and dn currents from an ideal 20 uA reference. It
also steps node A by +-60 mV just before the pulses, the in-cycle swing that the dummy buffer
does not follow.

| figure (cp_match) | meaning |
|---|---|
| `icp_up_mid_ua`, `icp_dn_mid_ua` | up and dn currents at vmid |
| `mismatch_mid_pct` | 2 (dn - up) / (dn + up) at vmid |
| `mismatch_inner_max_pct` | largest magnitude over the middle half of the window |
| `mismatch_window_max_pct` | largest magnitude over the whole window |
| `mismatch_swing_ends_max_pct` | at 60 mV beyond either end of the window |
| `mismatch_in_cycle_max_pct` | node A stepped by +-60 mV before the pulses |

In the run the up and dn currents at vmid were 59.0-61.8 uA and their mismatch within 2.3 %
at every corner. Over the middle half of the window it reached 3.7 % (ss_cold), over the whole
window 11.9 % (ss_hot, at the bottom end), and 60 mV beyond the window 37 % (ss_hot). The
plan's budget is 3 % over the whole window. Without a replica loop the pump meets it only near
the middle of the window, and the item stands on `signoff/pending` as `cp_match`.

## cdac

The charge DAC cancels the modulator's quantization charge on node A. A 6-bit offset-binary code
d (d = 32 gives zero charge) sets the charge and a 6-bit code g sets its gain. The rise of win
starts one fixed pulse, and after the pump and DAC pulses the block raises samp, which closes
the loop filter's sample switch. samp is also high while preset is high. The block sinks its
reference from ibias like the pump.

The present circuit switches the whole DAC at its reference. A gain current flows into a
reference diode, the code branches are mirrored onto node A, a mid-scale sink takes 32 units
back, and a ramp sets the pulse. The block is being redesigned. The present circuit makes no
samp pulse at ss_cold (`cdac_samp` on `signoff/pending`), and its charge at the zero code moves
with node A (`cdac_offset`). No bench of `make` or CI measures the DAC on its own.

## lf

The loop filter is passive and third order, with a sample-hold. Node A carries R1-C1 (the zero)
and C2 (the first pole, which also keeps node A's in-cycle swing small). After the pump and
CDAC pulses, samp closes a transmission gate and node A shares onto the hold capacitor C3,
which alone sets vtune for the rest of the cycle.

The values follow from the design values Icp = 60 uA, N = 24 and a ring gain of 1.8 GHz/V near
vmid. The loop bench prints the ring gain at its own lock point (`kvco_mhz_per_v`). In the
first whole `signoff run` (doc/results.md) it was -1707 MHz/V at tt and between -1287 and
-2059 MHz/V over the five corners. The gain varies across the control window, so the bandwidth
moves with the lock point.

The gain on the lower half of the window is well below the gain on the upper half, so the lock
points there have the least damping, and C1 is sized for them. The larger C1 also lowers their
bandwidth, which comes closest to the 2.5 MHz floor at ff_cold. A smaller C2 would give that
bandwidth back, but it passes more of the modulator's residue to vtune while the LMS settles,
which lengthens the cold start at ratio 26.4 (Design failures, Loop filter). A pump-current trim
chosen by band is not built, because C1 alone brings the peaking at ff_cold, the worst corner,
under 2 dB with the bandwidth above its floor (design review, row R13).

| element | value | reason |
|---|---|---|
| R1 | 4.2 kOhm | crossover Icp R1 Kvco / (2 pi N) = 3.0 MHz |
| C1 | 80 pF | zero at 0.47 MHz, so the loop stays damped where Kvco is low (review R13) |
| C2 | 3.2 pF | pole at 11.8 MHz, and the CDAC's full scale of 50 fC moves node A by 16 mV |
| C3 | 1 pF | each sample moves vtune 0.76 of the way to node A, a pole near 28 MHz |
| switch | 16 + 16 slvt fins | C2 and C3 share well within one samp pulse over the whole window |

Every resistor and capacitor is ideal and scales with the corner's rfac and cfac. No block bench
measures the filter alone. The loop and frac benches run it in the closed loop.

## vco

The oscillator is a three-stage pseudo-differential ring on a PMOS-header supply, with a 5-bit
binary switched-capacitor band bank on every ring node and a full-swing tap buffer (60
devices). vtune drives the tuning header's gate. A higher vtune gives less header current, a
lower ring supply and a slower ring, so the gain is negative. A higher band code switches more
capacitance in and gives a slower band.

- The tuning header is slvt, so it still conducts at the top of the control window and the
  curve stays monotonic over the whole window. A fixed lvt header with its gate at vss carries
  the ring's base current, so the tuning header only trims it and the gain stays low.
- Each stage is a pair of inverter chains with a latch pair that holds the two outputs in
  antiphase. The main inverters have 72 NMOS and 88 PMOS fins, more on the PMOS side for equal
  edges, so the devices and not the fixed wire loads of the CML and tap dominate each node. The
  latch inverters (40 and 48 fins) keep p and n in antiphase at every corner and are weak
  enough to be overdriven.
- Every ring node carries a fixed 81.2 fF and a binary bank of 11.9 fF units (1 to 16 units).
  Each bank capacitor has an NMOS lvt switch at its ground side with 12 fins a unit, scaled with
  the weight. The fixed part keeps the fastest band above the top of the range at ss_hot
  without wasting range above it, and the unit sets the band step and so the overlap.
- The tap is taken from s1p inside the ring, so ringp and ringn see the same load for the CML.
  The ring swings only to its header node, so the tap is coupled through 8 fF onto an inverter
  biased at its own threshold by a 50 kOhm feedback resistor, followed by a restoring inverter
  that drives the divider and retimer. A 1.5 fF dummy on s1n matches the tap's load.

The kit's corners move the ring frequency by nearly three times between ff_cold and ss_hot
(osc, doc/results.md), so the bands are wide and the gain at the lock point is above the loop
plan's. The osc bench (CI) measures every band at both ends of the control window with the
ring loaded as in the loop and prints `fmin_ghz`, `fmax_ghz` and the overlap of each pair of bands. Its figures and
the run that made them are in doc/results.md. divchain measures the fastest band at vtune = 0
(`f_rail_ghz`) to set the divider's clock. In the `make blocks` run it was 3.98 GHz at ss_hot,
6.62 GHz at tt and 11.0 GHz at ff_cold.

## div23_tspc

The first 2/3 cell of the divider is clocked by the ring tap at full swing (22 devices). It
holds two TSPC flops (A and M) and a latch (q). At each rising clock edge:

| state | next value | port |
|---|---|---|
| A | NOR(A, M AND q) | out, the next cell's clock |
| M | modin AND A | modout, one clock period wide once an output cycle while modin is high |
| q | p while M = 0, held while M = 1 | p is taken on the rising edge of modout |

Without modin the cell divides by 2. With modin high at the edge where A = 1, M rises, and at
the next edge A stays low if q = 1, so that output cycle lasts three clock periods. In the chain
N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, and cell 1's modout is the chain's output. Each cell latches
its p bit on the rising edge of its own modout. The timing this gives the logic is in
doc/interfaces.md ("Timing between the logic and the blocks").

rst = 1 is a synchronous reset with the clock running. A goes to 0 at the next clock edge, then
M, and out stays low, so cells 2-4 stop with their clock low. The first rising clock edge after
rst falls sets A = 1.

- The flops are TSPC (PMOS master, precharged NMOS slave, NMOS output stage). A and M are each
  high for one clock period at a time, so no TSPC output has to stay high across an edge, where
  it would dip.
- The M master is one slvt PMOS pass device. It passes A's high fully, and a passed low settles
  near 0 and leaks little into ym because the evaluate device it drives is rvt and this cell's
  clock-high phase is half a ring period. Cells 2-4 cannot use this (see div23).
- modin enters the M slave's evaluate stack rather than the master. modin moves only after a
  rising edge of A, that is after a clock edge at which A was 0, where xm = 0 holds the stack
  open whatever modin does.
- The p latch is one PMOS pass device gated by modout. It passes a high fully, and a low settles
  close to 0 over the eight or more ring periods that p is stable before it is latched.
- The two slaves share their clocked foot. A and M are never high together, so at most one of
  ya and ym discharges at an edge.
- In the A master the q device sits next to xa and the M device at the bottom, so every M
  pulse empties the middle node and it cannot lift xa when M rises. An input stage with its
  clock PMOS at the supply end let a stack's charge lift the input node (doc/failures.md,
  "Divider cell false edges").

Devices in series stacks and on the nodes that set the clock-to-output delay have 2 fins,
because this cell runs at the ring rate. Single devices and the latch have 1 fin.

divchain clocks the chain of four cells with the retimer from an ideal source with 20 ps edges
at 1.2 times the fastest band's frequency at vtune = 0 (design review R4), at N = 16 and N = 31
(`chain_ok_n16`, `chain_ok_n31`). It also clocks each cell alone as /2 and /3 from the rate it
needs in the chain upwards in 15 % steps (`div23_tspc_fmax_ghz`, `div23_fmax_ghz`). Where a
search ends without a failure, at its step limit or where the source's 20 ps edges no longer
fit the period, the `_lower_bound` figure is 1.

In the run the chain divided by 16 and 31 at every corner, at clocks from 4.78 GHz (ss_hot) to
13.2 GHz (ff_cold). No cell search found a failure. div23_tspc toggled at 12.7 GHz or more and
div23 at 6.35 GHz or more at every corner, both least at ss_hot and both lower bounds.

## div23

Cells 2-4 of the divider share div23_tspc's state table and p timing (24 devices). Cell 4 has
modin tied high. They are clocked by the previous cell's output, at half the ring rate or
less, so most devices have 1 fin.

- The A master is ratioed. xa is pulled up by its clock device alone (1 fin, while the clock is
  low) and pulled down by A or by q in series with M (2 fins each). It sits at a ratioed low
  while the clock is low with A = 1 or M q = 1, and goes to 0 when the clock rises. This saves
  the PMOS logic stack of a static master.
- The M master is a latch on the complement of A with full levels. xm gates the evaluate stack
  for a whole clock-high phase, which is longest in cell 4. A low passed by a single
  PMOS, as in div23_tspc, leaked enough through it to make cell 4 emit extra modout pulses at
  ff_hot.
- modin, the p latch, the shared slave foot and the order of the A master's stack are as in
  div23_tspc.

rst = 1 is an asynchronous hold. Cell 1 stops with its output low, so this cell's clock is low,
and two pull-downs force out = 0 and modout = 0, which also holds the next cell's clock low.
After the release the cell moves on the first rising edge of its clock, A first. out and
modout float while the clock is low.

divchain measures these cells in the chain and alone (see div23_tspc).

## retime

The retimer samples the chain's output (cell 1's modout) with the ring tap and drives fb (13
devices). sel = 0 samples on the rising tap edge and sel = 1 on the falling one.

- The flop's clock is c = clk XOR sel. A transmission gate passes clk while sel = 0. An
  inverter on clk, whose sources are sel (PMOS) and selb (NMOS), drives NOT clk while sel = 1,
  and while sel = 0 it is off or pushes c the way the gate already drives it. sel is a static
  logic bit, and the inverter draws its small clock charge from it.
- The flop is positive-edge on c. The master is one slvt PMOS pass device (x = d while c is
  low, off while c is high), a true latch, so d may move either way while c is high. The slave
  precharges y while c is low and sets y = NOT x while c is high. The output stage gives
  q = NOT y while c is high and holds it while c is low.
- d is a one-period pulse, so q never stays high across an edge. q drives fb (about 8 fF with
  its wire) directly and is held by it while c is low.

The delay from the tap to modout moves a lot over the corners, so sampling on the rising tap
edge leaves little margin (doc/failures.md, "Retimer edge"). retime_margin clocks the chain at
p = 0 with the retimer from an ideal tap at both band ends (2.3 and 3.6 GHz). For each sel it
prints the margin between modout's edges and the sampling edge in percent of a tap period
(`margin_sel0_pct_2p3` and so on) and whether fb rose exactly once a division cycle, with the
delays from the rising tap edge to modout's edges. Design review R6 asks for 25 %.

In the run modout rose 14.7-33.9 ps after the rising tap edge. sel = 1 kept 40.8 % (ss_hot,
3.6 GHz) to 48.1 % of a period, sel = 0 only 2.0-5.7 %, and fb rose exactly once a division
cycle in every run. The benches use sel = 1 until the sequencer chooses it. The doubled wire
load is not among the bench's corners, and `signoff sim ... --at wl=2` runs it so.

## bias

The bias block supplies the loop's references (en, iref_cp, iref_dac, vbn, vmid, vcm).

| port | role |
|---|---|
| en | 1 turns the block on, 0 turns every branch off |
| iref_cp, iref_dac | NMOS mirror drains that sink the 20 uA reference from the pump's and the DAC's ibias |
| vbn | gate of a 1-fin NMOS diode carrying the reference, mirrored by the CML tail |
| vmid | vdd/2 - 0.025 V, the middle of the control window, for the pump's preset |
| vcm | 0.643 vdd, the CML's input common mode |

The present circuit is a beta multiplier with a start-up path, mirror outputs and two resistor
dividers. Its NMOS and PMOS mirror gates carry 1 pF decaps, because the pump's and DAC's mirror
drains kick them every cycle and a loop run stalled without them (doc/failures.md, "Loop run
stalled in the bias block"). The block is being redesigned.

bias_start raises en from the off state, loads each current output with a consumer diode as in
the pump and vbn with the CML's tail gate, and prints the time until iref_cp, iref_dac and vbn
stay within 2 % of their final values (`startup_ns`), the output levels, the supply current on
and off, and iref_cp 80-90 ns after en falls (`iref_cp_off_na`). In the run the block started
within 28-94 ns (ss_cold slowest) and gave 20.0-22.9 uA on each current output. Between 80 and
90 ns after en fell, iref_cp still carried 0.27-0.79 uA, and at tt it was still falling at the
end of the run. The 1 pF decap on the NMOS mirror gate, which only its diode discharges, is the
likely cause, and the redesign should turn the block off faster.

## cml

The CML buffer takes the ring nodes to the half-rate serializer (3 transistors, 4 resistors,
2 capacitors). outp follows ringp. The inputs are AC-coupled through 20 fF and biased at vcm
through 40 kOhm, a high-pass corner of 0.2 GHz, far below the ring. The NMOS pair is slvt and
wide (48 fins), so its low gate-source voltage leaves headroom for the tail and it switches
fully on the ring's swing. The lvt tail (40 fins) mirrors the bias block's 1-fin diode forty
times. The loads are 680 Ohm to vdd, a time constant of about 14 ps with 20 fF. In the loop
each output carries 5 fF of gate and 10 fF of wire.

A first cut gave too little swing at ss_cold with its tail in triode (doc/failures.md, "CML
tail squeezed"), which set the wide slvt pair. No bench of `make` or CI measures the CML's swing
yet. The duty bench that will is on `signoff/pending` (`duty`).
