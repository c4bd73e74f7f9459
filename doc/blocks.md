# sabspread blocks

The loop is built from eleven blocks, each a hand-written SPICE subcircuit in `blocks/` on the
ASAP7 BSIM-CMG devices. Ports, polarity and wire loads are fixed in doc/interfaces.md. The
sections below say how each block works and why it is built as it is. The reasons for single
sizes sit beside the devices in the block files.

Measured figures come from two places, and each figure below names its bench:

- The block benches (cp_match, pfd_deadzone, divchain, retime_margin, bias_start,
  preset_level), which `make blocks` runs at the five corners and reports in
  doc/blocks_measured.md with each run's folder and date.
- The CI benches (osc, loop, frac, polarity, logic), reported in doc/results.md.

Figures quoted here are from the `make blocks` run of 2026-12-20, 16:37-17:04 UTC, that
doc/blocks_measured.md reports, unless another bench is named. A block without such a bench
says so.

## pfd

The PFD is a tri-state detector whose reset is a C-element on its two outputs (49 devices).
Each side is a resettable, edge-triggered cell with its data input tied high.

- Node x is precharged through the clock's PMOS while the clock is low, and cleared while reset
  is high. It stays low after a reset until its clock has been low again, which gives the edge
  triggering.
- Node y is NAND(clock, x) with a keeper. It falls on the clock's rising edge when x is high and
  then stays low whatever the clock does, until reset clears x. An NMOS gated by the cell's own
  output holds y low, and a series PMOS gated by the same output cuts the clock's pull-up.
- A keeper holds x low once reset has ended while the clock is still high. Without it x floated
  there, and at ff_hot the off precharge devices leaked it up until y fell with no input edge
  (doc/failures.md, "ff_hot: PFD outputs fire while their input stays high"). The keeper is an
  NMOS from x to the inverted clock, gated by NOT x. It holds x low while the clock is high, is
  off while x is high, so the clock edge meets no fight, and helps the precharge while the
  clock is low.

The y keeper is needed because fb is a pulse about one ring period wide. A cell that held its
state only while its clock was high lost the fb edge as soon as fb fell (doc/failures.md, "PFD
forgot fb"). The precharge of x also goes through a PMOS gated by reset, so a clock that is
already low again cannot fight the clear device. Because the cells hold their state, a DC
operating point can settle with one of them set, and every bench with the PFD starts it idle
with initial conditions on x and y (doc/failures.md, "PFD state at the operating point").

The outputs are chosen for the current-steering pump. On the reference side upb is the cell
node itself and up = NOT upb. On the feedback side dn = NOT y and dnb = NOT dn. The d-side
switch of each pump pair then leads its a-side switch by one stage on both pairs, so both pairs
switch alike and the charge that a balanced comparison leaves on node A is small.

Reset rises when both cells are set and falls only when both have cleared. Its pull-up is the
series pair of rvt PMOS gated by upb and yd, its pull-down the series pair of NMOS gated by the
same nodes, and a keeper gated by NOT rst holds it low while only one cell is set. The earlier
NOR reset fell as soon as either cell cleared, and under threshold mismatch the slower cell
stayed set for a whole cycle (doc/failures.md, "PFD stuck under mismatch"). The reset delay
comes from the series PMOS and the clear devices, with no delay chain. The window signal is
win = up OR dn = NAND(upb, yd), high from the first edge of a comparison until reset.

| port | direction | function |
|---|---|---|
| ref, fb | in | reference and divider edges |
| en | in | 1 for normal operation; 0 holds both cells in reset (the logic's pump_en) |
| up, upb | out | ref leads: the pump sinks from node A |
| dn, dnb | out | fb leads: the pump sources into node A |
| win | out | up OR dn, starts the CDAC pulse |

With en low, rst is pulled high and its pull-downs are cut, so neither cell can set and neither
the pump nor the CDAC sees a pulse while the divider is held (design review R14).

pfd_deadzone drives the PFD and the pump from a reference with 20 ps edges and an fb from an
inverter, at offsets from -100 to +100 ps (1 ps steps within 5 ps), with node A held at vmid.
Both inputs then stay high for 4 ns. It prints the pump gain over +-100 ps (`gain_ua`), the
smallest gain of a 1 ps step within +-5 ps relative to it (`small_gain_ratio_min`, below 0.5
would be a dead zone), whether the net charge falls at every step (`charge_monotonic`), the up,
dn and win pulse widths at zero offset (the reset delay), the offset of zero net charge
(`zero_charge_lag_ps`), the longest time an output is high after every pulse has ended while
both inputs stay high (`stray_high_ps`), and the time an output is high in one more run with en
low (`hold_high_ps`).

The figures below are from pfd_deadzone of this block, run as `signoff sim
signoff/sabspread.toml pfd_deadzone --corner CORNER` on 2026-12-20 (wire loads x1), not from
the `make blocks` run above.

| corner | up / dn / win at zero offset (ps) | smallest local gain | zero net charge at (ps) | stray_high_ps | hold_high_ps |
|---|---|---|---|---|---|
| tt | 54.2 / 51.7 / 60.2 | 0.92 | 6.4 | 0 | 0 |
| ss_hot | 80.0 / 73.1 / 89.3 | 1.01 | 5.7 | 0 | 0 |
| ss_cold | 68.3 / 63.2 / 76.3 | 0.88 | 8.6 | 0 | 0 |
| ff_cold | 38.4 / 38.5 / 42.5 | 0.94 | 5.2 | 0 | 0 |
| ff_hot | 45.1 / 44.0 / 49.8 | 0.96 | 4.7 | 0 | 0 |

The net charge fell at every step at every corner, so there is no dead zone, and no output rose
again while both inputs stayed high or while en was low.

The plan asks for a reset pulse of 40-80 ps. Gate delay spreads about 2.0-2.3x between ff_cold
and ss_hot in every sizing tried (doc/failures.md, "Reset pulse outside 40-80 ps"). The kept
sizing puts ss_hot at the top of the window and ff_cold 1.6 ps under its bottom, and the item
stands on `signoff/pending` as `pfd_reset`.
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
point is set by the 3-fin input NMOS against the 4-fin evaluation stack. The sampler has no
trim. The logic's phase offset loop moves the locked phase onto its decision point instead, by a
standing charge in the CDAC code (doc/logic.md, Gain calibration), so the point need not sit at
the pump's zero-charge offset. The model bench's fit measures it (`sampler_offset`).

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
closes an NMOS switch (12 slvt fins) from node A to vpre, the preset level that the bias block
selects with preset_sel (vmid, or the quarter point for the sixth band comparison). The switch
is the only preset device on node A, so the level select adds no leakage there. Its resistance
adds to the bias divider's in front of the filter (bias, "Preset level").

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
d sets the charge (d = 32 is meant to give none) and a 6-bit code g sets the gain. The rise of
win starts one pulse of fixed length. After the later of the pump and DAC pulses the block
raises samp, which closes the loop filter's sample switch, and samp is also high while preset
is high. The block takes its reference from ibias like the pump. Ports are in
doc/interfaces.md.

The DAC steers always-on units, as the pump steers its currents.

- The gain DAC mirrors (16 + g) x 0.625 uA from ibias into the diode nref, so the gain runs from
  x0.5 (g = 0) to about x2.3 (g = 63) of its value at g = 16.
- Six binary code branches of 1 to 32 units (one unit is 1/24 of the nref current) run at all
  times. Each has its own top device, biased at vcas from a stacked replica, so every bottom
  sits at the reference's drain voltage whatever the code and node A do.
- Between pulses every branch sinks from a dump node, which a PMOS pair and a 16:1 mirror hold
  at node A's level. In the pulse a branch whose bit is low sinks from node A, so node A loses
  (63 - d) units, and the other branches stay on the dump.
- A fixed 31.5 units feed the PMOS diode vbd in every pulse, and a 1:1 PMOS copy sources them
  into node A. Between pulses a pull-up holds vbd at vdd.
- The path to the dump turns off as lb falls and on one gate after l has fallen, so no branch
  meets node A and the dump at once. Only the switch on l touches node A, so the code's edges
  between pulses do not reach it.

The pulse comes from a static latch. win sets it, and it clears once win is low and an RC
timer (135 kOhm, 20 fF) has crossed an inverter's threshold, so the pulse lasts the RC time or
the whole of a longer win. A second RC timer (120 kOhm, 20 fF), started by the latch's fall
through a slow inverter, sets samp. A full-swing copy of samp's end empties the first timer, so
every pulse starts from a discharged timer. Both timers are ideal R and C and so follow the
passives' +-20 % over corners. samp is buffered for the filter's 16-fin switch.

The block has 126 transistors (64 before the steered units). By its mirror ratios, at g = 16
the units draw 52.5 uA at all times and the dump's pair and mirror and the cascode replica
about 19 uA more, about 50 uW at 0.7 V or 1.7 % of the loop's 2.95 mW at tt. The loop bench
has not been run with this DAC, so the datasheet's power row does not include it yet.

### Zero code

The source loses the gate charge of vbd in every pulse, because vbd starts each pulse at vdd
and the pull-up returns that charge to vdd. It is the same charge at every code, so it sets an
offset and not a bow. The source carries 31.5 units, so that with that charge lost it nets
about the 31 units that code 32 sinks. The lost charge is a device charge, while the LSB is a
current times the RC pulse, so their ratio still moves with process, temperature and the
passives.

At node A = 0.15 V the code tops run short of drain voltage, most at the hot corners, while
the source does not, so code 32 moves positive at the window's bottom. At vdd - 0.2 V the
source's top runs short and code 32 moves negative.

### Measurements

cdac_charge holds node A at 0.15 V, vmid and vdd - 0.20 V with an ideal 20 uA reference and
integrates the charge of every cycle from the holding source's current. With node A at vmid it
also runs mismatch seeds 11 and 23 (35 mV over the square root of the fins on every transistor)
and fails when a seed's code-63 current falls under half the nominal one. samp_timing runs the
PFD, pump, CDAC, filter and bias block open loop with fb stepping through 0, 20 ps, 1 ns and
3 ns on both sides of ref, nominal and with two mismatch seeds. Their rows are `r12_zero_lsb`,
`cdac_carry_dnl`, `r11_samp_ns` and `r11_samp_clear` (doc/design_review.rst, R11 and R12).

The figures below are from `signoff sim signoff/sabspread.toml cdac_charge --corner CORNER` on
commits 43b658e and eab1de7 (which differ in comments only) and `samp_timing --corner CORNER
--at wl=1` on commit fbc707b, 2026-12-23, 03:19-03:59 UTC (wire loads x1).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code 32, node A at 0.15 V / vmid / vdd - 0.2 V (LSB) | +1.25 / +0.20 / -0.47 | +2.36 / +0.45 / -0.78 | +0.60 / -0.06 / -0.49 | +0.98 / +0.08 / -0.51 | +2.77 / +0.71 / -0.46 |
| INL, end-point line, same levels (LSB) | 0.15 / 0.011 / 0.003 | 0.12 / 0.013 / 0.005 | 0.10 / 0.006 / 0.003 | 0.21 / 0.014 / 0.005 | 0.27 / 0.022 / 0.011 |
| carry DNL, worst over the window (LSB) | 0.11 | 0.09 | 0.06 | 0.17 | 0.29 |
| LSB at vmid (fC) | 1.669 | 2.419 | 1.370 | 1.112 | 1.861 |
| gain at g = 0 and 63, vmid | x0.51, x2.36 | x0.52, x2.32 | x0.55, x1.77 | x0.51, x2.37 | x0.51, x2.36 |
| DAC pulse (ns) | 1.78 | 2.59 | 1.69 | 1.11 | 1.76 |
| samp width, cdac_charge (ns) | 1.64 | 2.39 | 1.57 | 1.05 | 1.61 |
| charge after samp falls (fC) | 0.10 | 0.06 | 0.05 | 0.08 | 0.28 |
| code-63 current, nominal (uA) | 28.9 | 29.1 | 24.8 | 29.9 | 33.2 |
| code-63 current, seeds 11 and 23 (of nominal) | 2.06, 1.11 | 1.71, 1.08 | 1.98, 1.05 | 2.49, 1.15 | 1.82, 1.09 |
| samp_timing: samp_high_ns, overlap_ps (nominal and seeds 11, 23) | 1.626, 0 | 2.366, 0 | 1.554, 0 | 1.042, 0 | 1.600, 0 |

The bow of the shared top is gone: the end-point INL is at most 0.27 LSB over the window and
0.022 LSB at vmid, against 1.64 to 3.95 LSB before. The model bench (`signoff sim
signoff/sabspread.toml model --corner CORNER --at wl=1`, commit 43b658e at ss_hot and fbc707b at
ff_hot and tt, one netlist up to comments) read:

| figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| table INL, cdac_inl_lsb (LSB) | 0.016 | 0.014 | 0.022 |
| INL share of the jitter, jitter_dac_inl_ps (ps) | 0.010 | 0.024 | 0.022 |
| the same with the shared top (ps) | 1.77 | 2.82 | 2.28 |
| DAC noise share, jitter_cdac_ps (ps) | 0.050 | 0.844 | 0.083 |
| jitter, jitter_ps (ps) | 1.30 | 2.00 | 2.56 |
| charge-balance word, LMS words from the rails | 13.9, 15 and 15 | 4.1, 4 and 3 | 11.4, 13 and 12 |

At ff_hot 2.29 ps of the jitter is quantization at the LMS's word; at the charge-balance word
the jitter is 1.28 ps, 0.57 ps of it quantization. `mismatch_cal` still missed at all three
(3 seeds of 3), as before. The doubled-wire model runs were not made. samp_timing at tt with
doubled wire loads (`--at wl=2`) kept samp high for 1.638 ns with no overlap.

Code 32 is within 1 LSB at vmid and vdd - 0.2 V at every corner, but not at 0.15 V at tt,
ss_hot and ff_hot, so `r12_zero_lsb` stays on `signoff/pending`. The mismatch seeds move code
32 by 2.6 to 20.5 LSB, which needs the zero trim of design review R22.

The LSB is about a quarter larger than with the shared top (1.669 fC at tt against 1.354).
The sinks now conduct for the whole pulse, where before they waited for nref to rise, which
would account for it; it was not measured apart. The LMS word at
lock moves down with it (the model's charge-balance word at ss_hot is 4.1 of 63, where x0.5 is
the floor at word 0).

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

The retimer samples the chain's output (cell 1's modout) with the ring tap and drives fb. sel = 0
samples on the rising tap edge and sel = 1 on the falling one. A capture flop beside it tells the
logic which of the two edges keeps margin (`cap`). With the capture the block has 28 devices.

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

### Capture

modout is launched by the rising tap edge, so its delay decides the edge. The rising edge keeps
more margin when modout rises between a quarter and three quarters of a period after the rising
tap edge, and the falling edge does otherwise. The capture compares the delay with a late copy
of the tap:

- A 1-fin inverter on the tap drives an RC (34 kOhm, 3 fF). Its output k is NOT tap, delayed by
  about a quarter of a 3 GHz period and slowed to a ramp.
- A TSPC flop clocked by d takes k on modout's rising edge, once a division cycle. Its first
  stage reads the ramp, and its 2-fin PMOS stack against a 1-fin rvt NMOS puts the threshold near
  vdd/2, so both tap edges come out of the RC delayed about alike.
- The flop's output floats while d is low (about 8 ns), so an inverter drives `cap` and a weak
  rvt inverter from `cap` holds the flop's output node.

`cap` = 1 when modout rose before the late tap edge, so the falling edge has the margin, and
`cap` = 0 when it rose after it. The sequencer reads it once after the bias has started and sets
sel = cap (doc/logic.md). cap does not depend on sel. The capture adds one 1-fin inverter to
the tap's load and four clock gates to modout's, and touches none of the fb flop's own nodes.

### Margin and capture over corners

The delay from the tap to modout moves a lot over the corners, so sampling on the rising tap
edge leaves little margin (doc/failures.md, "Retimer edge"). retime_margin clocks the chain at
p = 0 with the retimer from an ideal tap at both band ends (2.3 and 3.6 GHz). For each sel it
prints the margin between modout's edges and the sampling edge in percent of a tap period
(`margin_sel0_pct_2p3` and so on), whether fb rose exactly once a division cycle and the delay
from the sampling edge to fb, with the delays from the rising tap edge to modout's edges. It
also reads `cap` before every modout edge after the first and prints its value (`cap_2p3`),
whether it was the same in all of them and in both sel runs (`cap_steady_2p3`), and whether
the edge it names has at least the other edge's margin (`cap_choice_ok_2p3`). Design review R6
asks for 25 %.

A second part of the bench checks the rule on both sides. The retimer alone is clocked at
3.0 GHz while an ideal d pulse is moved over the whole tap period in 10 ps steps, once with each
sel. It prints the two delays where `cap` changes (the first step with the new value) (`sweep_flip1_ps`, `sweep_flip2_ps`), the
least margin of the edge that `cap` names (`sweep_chosen_margin_min_pct`) and the most margin
that the choice gives away against the better edge (`sweep_margin_lost_max_pct`).

The figures below are from `signoff sim signoff/sabspread.toml retime_margin --corner CORNER`
at the five corners on commit be433e7 (2026-12-21, 03:29-03:44 UTC). Each cell gives the lower
of the two band ends where the bench prints both.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| modout's rise after the rising tap edge (ps) | 23.4 | 35.5 | 30.7 | 15.7 | 17.9 |
| margin with sel = 0 (% of a period) | 3.0 | 4.1 | 3.7 | 2.3 | 2.5 |
| margin with sel = 1 (% of a period) | 44.2 | 40.1 | 42.1 | 46.6 | 45.8 |
| cap at both band ends, steady | 1 | 1 | 1 | 1 | 1 |
| sampling edge to fb, sel = 1 (ps) | 37.9 | 63.0 | 52.5 | 23.1 | 26.9 |
| sweep: cap flips (ps after the rising tap edge) | 85, 265 | 85, 295 | 95, 285 | 75, 245 | 75, 255 |
| sweep: least margin of the edge cap names (%) | 21.8 | 18.1 | 21.1 | 18.6 | 18.9 |
| sweep: most margin given away against the other edge (%) | 7.9 | 11.7 | 5.8 | 13.3 | 13.4 |

fb rose exactly once a division cycle in every run, and `cap` named the falling edge at every
corner and both band ends, the edge with the margin (`cap_choice_ok` 1 everywhere). In the
sweep `cap` flipped exactly twice at every corner. Near a flip the two edges keep similar
margins, so the edge that `cap` names never keeps less than 18.1 % of a period, short of R6's
25 % only where modout's delay is near a quarter period, far from where the chain puts it.
Against the last `make blocks` run (doc/blocks_measured.md) modout rises 1.0-1.9 ps later,
because the capture's clock gates load it. The doubled wire load is not among the bench's
corners, and `signoff sim ... --at wl=2` runs it so. At tt with wire loads x2 (same commit)
modout rose 35.0 ps after the tap edge, sel = 1 kept 40.2 % and sel = 0 4.3 %, `cap` named
the falling edge at both band ends, and the sweep flipped at 85 and 275 ps with at least
21.6 % left on the named edge.

The sequencer reads `cap` at band 16 with node A at vmid (doc/logic.md, "Retimer edge"), which
lies outside the two band ends at every corner but tt. The bench therefore also measures the
ring at that point, loaded as in the loop (`f_reset_band_ghz`), and runs the chain there with
both sel values (figures ending in `_b16`). No sweep is run at that frequency: the capture's
flips are set in ps by its RC, and at 1.3 GHz the sweep would take five times as long. The
figures below are from `signoff sim signoff/sabspread.toml retime_margin --corner CORNER` at
the five corners on commit cb03a95 (2026-12-21, 11:08-11:47 UTC).

| figure at band 16 and vmid | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ring frequency (GHz) | 2.258 | 1.310 | 1.486 | 4.019 | 3.496 |
| modout's rise after the rising tap edge (ps) | 23.7 | 36.0 | 31.1 | 15.7 | 17.9 |
| margin with sel = 0 (% of a period) | 3.0 | 2.4 | 2.4 | 4.1 | 3.8 |
| margin with sel = 1 (% of a period) | 46.3 | 46.3 | 46.7 | 46.3 | 45.9 |
| cap, steady, and the edge with the margin | 1 | 1 | 1 | 1 | 1 |

fb rose exactly once a division cycle in every run, and `cap` named the falling edge at every
corner, as at the band ends. The band-end and sweep figures of the same runs repeat the first
table (commit be433e7) to its last digit.

### Band-search race

Each band-search comparison is decided by `race` in the logic (doc/logic.md, "Band search"): it
counts the fb edges at reference edge 32 after the divider's release and, on a tie, reads the
fb toggle taken on that edge. The rule it must keep is that a band is fast exactly when fb edge
32 comes before reference edge 32 (design review R16). The race bench checks this on the fb
edges of the transistor chain and retimer.

- The chain (div23_tspc and three div23) and the retimer start from the held state, with
  sel = 1. The tap is an ideal pulse with 20 ps edges through two kit inverters of the ring's
  tap buffer sizes (3/3 and 5/4 fins).
- hold (the chain's rst) and the four p bits each come from a source that stands for the
  logic's register, through two kit inverters (2 and 5/4 fins) onto the pin's 20 fF wire.
- The word is 9 from before the release until 8 tap periods after fb edge 8, and 8 after that,
  the sequence the logic drives at ratio 24 (a first division of 16, eight of 25 through
  band_search's p_extra, then 24). A run in which p0 does not fall between fb edge 8 and 9 tap
  periods before fb edge 9 is refused.
- Each run lasts until about half a reference period after fb edge 34. A run that stops early,
  holds a NaN, or gives fewer than 34 fb edges after the release fails the bench.
- There are three runs per corner: 3.0 GHz, and bands 0 and 31 with node A preset to vmid, the
  fastest and slowest rings the search can choose. The bench measures these two ring points
  itself (the ring-curve deck with the loop's loads), with vmid taken from the operating point
  of the preset circuit.

The reference is placed on the measured fb edges. Edge 0 is 30 ps (a register's clock to output)
before hold's source falls, and the period is chosen so that edge 32 lands 0.2, 0.5, 1, 2 or 3
ns, or one or two fb periods, before or after fb edge 32. Edge 0 stays where hold is released,
as in a race of a ring that is off the ratio. At the band ends the reference therefore runs near
the tap rate divided by 24 rather than at 125 MHz, which the RTL, seeing only the order of the
edges, does not tell apart. In the cases of whole fb periods reference edge 32 falls on an fb
edge, and only the count decides. rtl/race.sv itself decides every case in Icarus
(tb/tb_race_replay.sv), fed with the run's fb edges and hold's fall at the chain. Replaying the
measured edges adds little to the transistor runs, whereas d_cosim would need a transistor run
for every case. Icarus models no setup or hold time, so the bench shows that the logic and the
chain's edges agree, not the aperture of the logic's flops.

| figure | meaning |
|---|---|
| `race_errors` | decisions that differ from the rule applied to the measured fb edge 32, all runs (row `r16_race_errors`, max 0) |
| `race_cases` | decisions taken, 14 per run |
| `race_errors_RATE` | the same for one run (`band31`, `target`, `band0`) |
| `first_edge_periods_RATE` | tap periods from hold's fall at the chain to fb edge 1 |
| `division_error_max_periods_RATE` | largest difference of divisions 2-34 from the word sequence, in tap periods |
| `step_max_ps_RATE` | largest time step of the run that finished (5 ps, halved after a stop on the time step) |
| `f_band0_ghz`, `f_band31_ghz`, `vmid_v` | the two ring points and the preset level |

The bench runs from `benches/race.toml`, outside the whole sign-off, because its three chain
runs take 15 to 34 minutes a corner. The figures below are from `signoff sim
signoff/sabspread.toml race --corner CORNER`, when the bench was still in the sign-off
configuration, two corners at a time on a loaded machine: tt, ss_hot and ss_cold on commit
baf9f60, and ff_cold and ff_hot on commit 78337a3, which adds the retry on a stopped time step
(2026-12-21, 10:09-11:32 UTC).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ring at band 0, vmid (GHz) | 6.13 | 3.69 | 4.22 | 10.27 | 8.86 |
| ring at band 31, vmid (GHz) | 1.406 | 0.808 | 0.917 | 2.535 | 2.206 |
| fb edge 1 after release, band 31 (tap periods) | 16.41 | 16.30 | 16.14 | 15.74 | 16.23 |
| fb edge 1 after release, 3.0 GHz (tap periods) | 16.05 | 16.05 | 16.04 | 16.05 | 16.05 |
| fb edge 1 after release, band 0 (tap periods) | 16.41 | 16.02 | 16.23 | 16.25 | 16.36 |
| largest division error, all runs (tap periods) | 0.0005 | 0.0003 | 0.0004 | 0.0006 | 0.0004 |
| `race_errors` | 0 | 0 | 0 | 0 | 0 |
| `race_cases` | 42 | 42 | 42 | 42 | 42 |
| largest step (ps) | 5 | 5 | 5 | 2.5 | 5 |
| run time (minutes, wall) | 14.9 | 23.3 | 28.6 | 33.9 | 26.4 |

Every one of the 210 races was decided as the rule says, at every corner and tap rate, and
every division after the first matched the word sequence to within 0.001 tap periods. fb edge
1 follows the first rising tap edge after hold's fall by 15.5 tap periods plus the retimer's
delay, because fb is sampled on the falling tap edge, so the figure lies between about 15.6 and
16.6 with the release's phase. At ff_cold every run stopped on the time step at 5 ps and ran at
2.5 ps.

The bench costs 15 to 34 minutes a corner. The point count is set by the largest step that
ASAP7 allows, so the run at band 31 costs the most where that band is slow (0.81 GHz at ss_hot,
a 1.05 us run). The doubled wire load has not been run.

## bias

The bias block supplies the loop's references and the preset level of node A.

| port | role |
|---|---|
| en | 1 turns the block on, 0 turns every current branch off |
| preset_sel | preset level: 0 vmid, 1 the quarter point of the control window |
| iref_cp, iref_dac | NMOS mirror drains that sink the 20 uA reference from the pump's and the DAC's ibias |
| vbn | gate of a 1-fin NMOS diode carrying the reference, mirrored by the CML tail |
| vpre | the selected preset level, to the pump's preset switch |
| vcm | 0.643 vdd, the CML's input common mode |

The circuit is a beta multiplier with a start-up path, mirror outputs and two resistor
dividers. Its NMOS and PMOS mirror gates carry 1 pF decaps, because the pump's and DAC's mirror
drains kick them every cycle and a loop run stalled without them (doc/failures.md, "Loop run
stalled in the bias block").

The pump's and the DAC's currents scale with iref_cp and iref_dac, and above the filter zero
the loop bandwidth follows the pump, so the core and both copies are sized for matching under
the stated threshold mismatch (design review R24):

- Every NMOS of the core and of the copies is a stack of four 32-fin devices. The stack
  averages four offsets, and its long channel keeps the core near moderate inversion at
  0.625 uA a fin. The earlier 4-fin core ran at 5 uA a fin, where the current's process and
  supply terms cancel over the corners, and the stack keeps that behaviour.
- The diode Nn1 and each copy sit on 2.5 kOhm (50 mV), which roughly halves a copy's error
  against the diode. Rb carries the same 2.5 kOhm plus the 3.9 kOhm that sets the current. We
  aimed at 100 mV, but the copy's stack must stay saturated at the pump's input level at
  ss_cold and there is no room for more.
- Np1 and Np2 are 128 fins on 5 kOhm (100 mV) each, because an offset between them moves the
  core current as much as one between Nn1 and Nn2. Np3, which feeds the CML's bias diode, is
  112 fins on 5.7 kOhm, so the CML tail keeps about the current that the old 4-fin copy gave
  it.
- The resistors are ideal elements with the corner's rfac, like every resistor of the design.
  The specification states mismatch as a threshold offset per device, so none is drawn on
  them, and equal resistors keep their ratio at every corner.

The block still has two core branches and one branch for each output, so the supply current
stays where it was.

### Preset level

Band search compares each band with node A preset to vmid, and the sixth comparison (review
case C4) repeats the last one with node A at the quarter point of the control window. One
divider of 2.5 kOhm from vdd has both taps, at 0.4643 vdd (vmid) and 0.3393 vdd (the quarter
point). Both are exact at 0.7 V. At other supplies they follow vdd, while the window's own
levels (vdd/2 - 0.025 and 0.0625 + vdd/4) move by half and a quarter of the change. Two slvt
NMOS switches of 24 fins pass one tap to vpre, and the pump's own preset switch connects vpre to
node A. The selection sits before that switch, so node A sees the same single switch and leakage
as before the level select was added.

Node A reaches the level through R1 and C1 of the filter, so the source resistance in front of
node A sets how fast it follows. With a first divider of 10 kOhm (70 uA) and 8-fin switches,
vtune lagged the quarter point by 33 mV on average over the sixth comparison's count in
preset_level at tt (doc/failures.md, "Quarter-point preset too slow"). The 2.5 kOhm divider
(280 uA, 0.15 mW more from vdd) and the 24-fin switches halve that. The pump's preset switch now
makes a large part of what is left. It is kept at its size, because a larger one would leak
more onto node A while the loop runs.

preset_level asserts preset with the filter attached through the pump's switch, samp held high
and the pump idle, at preset_sel 0 from node A at the window's low end and at preset_sel 1 from
vmid, which is where the search leaves node A. It prints node A's final level, its error
against the window's vmid and quarter point (the values the model used before the fit took the
measured levels), the time after preset rises until node A stays within 1 mV of its level, and
the mean offset of vtune from the level over reference cycles 4 to 36 after the step
(`quarter_race_error_mv`), the span in which the sixth comparison counts edges.

| figure (preset_level) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `level_vmid_v` (V) | 0.3250 | 0.3088 | 0.3088 | 0.3413 | 0.3413 |
| `level_quarter_v` (V) | 0.2375 | 0.2257 | 0.2257 | 0.2494 | 0.2494 |
| `vmid_error_mv` | 0.03 | 1.28 | 1.28 | -1.21 | -1.21 |
| `quarter_error_mv` | 0.02 | -3.10 | -3.10 | 3.15 | 3.15 |
| `settle_vmid_ns` | 1825 | 2727 | 1961 | 1149 | 1643 |
| `settle_quarter_ns` | 1379 | 2065 | 1465 | 873 | 1253 |
| `quarter_race_error_mv` | 15.8 | 18.0 | 17.8 | 13.2 | 14.5 |

These are `signoff sim signoff/sabspread.toml preset_level --corner CORNER -j 1` runs of
commit cf9e375, one corner at a time, into build/blocks/preset_level.CORNER (the folders that
`make blocks` uses). The fit takes vmid and v_quarter from node A's DC level at the corner, so
the levels' errors do not reach the model. The lag does: the sixth comparison starts counting
four reference cycles after preset_sel rises, long before node A has settled, and vtune then
sits 13-18 mV above the quarter point, about a fifth of the step from vmid. The model and the
RTL take the preset as immediate, and the item stays on `signoff/pending` under `band_search`.

The model bench at tt (`signoff sim signoff/sabspread.toml model --corner tt --at wl=1 -j 1`,
commit 98f5a82) took vmid 0.3250 V and v_quarter 0.2375 V from the fit and gave the same
bandwidth, peaking, jitter and cold-start figures as the last whole run.

The loop benches hold preset and preset_sel at 0. The loop bench at tt with this block
(`signoff sim signoff/sabspread.toml loop --corner tt -j 1`, commit 894597f) locked to
10.14 ppm with the reference spur at -85.7 dBc and 2.95 mW from vdd, and with wire loads
doubled to 12.84 ppm, -84.7 dBc and 2.98 mW. The 10 kOhm divider had given the same lock and
spur figures and 2.80 mW in the same bench (commit 5d66ba8).

bias_start raises en from the off state, loads each current output with a consumer diode as in
the pump and vbn with the CML's tail gate, and prints the time until iref_cp, iref_dac and vbn
stay within 2 % of their final values (`startup_ns`), the output levels, the supply current on
and off, and iref_cp 80-90 ns after en falls (`iref_cp_off_na`). These are
`signoff sim signoff/sabspread.toml bias_start --corner CORNER -j 1` runs of commit 4d05a1e:

| figure (bias_start) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `startup_ns` | 74.8 | 142.4 | 128.6 | 48.2 | 22.2 |
| `iref_cp_ua`, `iref_dac_ua` | 20.76 | 22.55 | 22.78 | 21.31 | 22.38 |
| `vbn_v` | 0.4736 | 0.5155 | 0.5261 | 0.4370 | 0.4444 |
| `supply_on_ua` | 1131.9 | 1034.6 | 1239.6 | 1260.5 | 1169.8 |
| `iref_cp_off_na` | 441 | 1761 | 412 | 250 | 1616 |

The 4-fin block had given 20.0-22.9 uA, 28-94 ns, vbn 0.4457-0.5192 V and 1000-1313 uA of supply
in the same runs of commit 809548e, so the currents and the CML's bias stayed in place. The
larger devices slow the start-up by up to 50 ns at the slow corners. After en falls, iref_cp
still carries 0.25-1.76 uA 80-90 ns later (0.27-0.79 uA before). The rise at the hot corners is
most likely the leakage of the larger copies. At tt it is still falling at the end of the run,
because only the diode discharges the 1 pF decap on the NMOS mirror gate.

## cml

The CML buffer takes the ring nodes to the half-rate serializer (3 transistors, 4 resistors,
2 capacitors). outp follows ringp. The inputs are AC-coupled through 20 fF and biased at vcm
through 40 kOhm, a high-pass corner of 0.2 GHz, far below the ring. The NMOS pair is slvt and
wide (48 fins), so its low gate-source voltage leaves headroom for the tail and it switches
fully on the ring's swing. The lvt tail (40 fins) mirrors the bias block's 1-fin diode forty
times. The loads are 680 Ohm to vdd, a time constant of about 14 ps with 20 fF. In the loop
each output carries 5 fF of gate and 10 fF of wire.

A first cut gave too little swing at ss_cold with its tail in triode (doc/failures.md, "CML
tail squeezed"), which set the wide slvt pair. The duty bench (doc/benches.md, "duty") judges
the output's duty under mismatch and refuses an output whose difference stays within 0.1 V of
zero. It writes the least peak of outp - outn for every sample to its run folder, but no row
judges the swing.
