# Logic

The logic runs the loop from reset to a calibrated, spreading clock. It is synthesisable
SystemVerilog in `rtl/`, one module a file, under the top `sabspread_logic`. Two clocks drive it:
the 125 MHz reference (`clk_ref`) and the retimed divider output (`clk_div`, fb). The sequencer,
band search, lock detector, registers and LMS run on the reference. The triangle, the modulator
and the divider side of the residue run on fb. Every signal that crosses to the reference is
taken on its falling edge, half a period away from the fb edges of a locked loop.

| module | clock | job |
|---|---|---|
| `seq` | ref | bias wait, retimer edge check, band search, release, lock, then LMS and spread; re-search on loss of lock or acquisition time-out |
| `band_search` | ref, fb | six frequency comparisons; lengthens the first divisions after every release |
| `race` | ref, fb | one comparison: fb edges against reference edges 32 after release |
| `lock_det` | ref, fb | accumulated fb minus ref edge count since release; lock and loss |
| `regs` | ref | register port |
| `tri_gen` | fb | fractional word: fixed, parked at mid-profile, or the triangle |
| `mash111` | fb | MASH 1-1-1 (unchanged, bit-exact with model/mash.py) |
| `residue` | fb, ref | residue, 6-bit CDAC code and LMS flags (unchanged) |
| `lms` | ref | sign-sign gain calibration, phase offset loop, cal_fail |

## Start-up

Reset is asynchronous and active high. From reset the bias is on, node A and vtune are preset to
vmid, the divider is held and the pump is off. After 25 reference cycles the divider is released
at the reset band (16) for the retimer's edge check, which takes at least 12 cycles. The band
search then runs (240 cycles, and one more each to start it and to register the pins). The loop
is then released on a reference edge. The preset opens, the pump and CDAC start and the divider
runs with the modulator already at the target mean ratio. The lock detector declares lock 96
cycles after the accumulated count last moved. From lock the LMS runs when the fraction or the
spread is non-zero, and the triangle runs when the spread is enabled. A loss of lock sends the
sequencer back to the band search, and so does an acquisition that does not lock in time
(Acquisition time-out, below).

| state | code | bias_en | preset | pump_en | div_hold |
|---|---|---|---|---|---|
| bias wait | 0 | 1 | 1 | 0 | 1 |
| edge check (in bias wait) | 0 | 1 | 1 | 0 | 0 |
| band search | 1 | 1 | 1 | 0 | per comparison |
| acquire | 2 | 1 | 0 | 1 | 0 |
| locked | 3 | 1 | 0 | 1 | 0 |

The pins are registered in `seq`, one cycle behind its state, so they never glitch.

### Retimer edge

The retimer's `cap` output names the ring edge on which modout can be sampled with margin
(1 = falling, doc/blocks.md, retime). It changes once a division, asynchronous to the
reference, so `seq` takes it through two flops. The check runs once after reset:

- The divider runs from the 25th reference edge with the bias on and vtune at vmid.
- `cap` is read from the fourth cycle of the check on, after the first modout edges have passed
  the synchroniser.
- Eight reads that agree set `sel` to their value. A read that differs starts a new window.
- After four windows without agreement `sel` stays at 1 (the falling edge, the one with margin
  at every corner of retime_margin) and `sel_fail` is set in STATUS.

`sel` is 1 from reset, and it is kept through later searches after a loss of lock. The check
is made at band 16 and vmid, not at the band the search picks. retime_margin runs the chain
there as well (1.31 GHz at ss_hot to 4.02 GHz at ff_cold), and `cap` named the falling edge,
the one with the margin, at every corner. The chain's delay hardly moves with the ring's
frequency (retime_margin at 2.3 and 3.6 GHz), and close to the point where `cap` flips both
edges keep similar margins, so the choice holds over the bands.

## Band search

Each comparison holds the divider for 4 cycles with the pump off and node A preset (vmid, or the
quarter level for the sixth), releases it on a reference edge (edge 0), and takes the race's
decision (below) in cycle 37. `fast` = 1 means the ring is fast at that band. Two spare cycles
follow, so a comparison takes 40 cycles.

The first five comparisons are a binary search for the slowest band that is fast at vmid
(`code`). The band just slow at vmid is then `s = min(code + 1, 31)`. The sixth comparison runs
`s` at the quarter level: if it is still slow there, the search ends on `s - 1` (not below 0),
otherwise on `s`.

The chain's first division after a release is 16 ring periods, whatever its word. To keep the
32-edge race unbiased, the next `n_int - 16` divisions are each lengthened by one period on top
of the modulator's word, so fb edge k lands where it would have with a first division of
`n_int`. A word issued j div edges after release sets division j + DIV_LAT, so `band_search`
counts words from the release and adds one while the division it sets is in 2 .. n_int - 15.
This runs on every release, also the loop's own.

### Race

A comparison asks whether fb edge 32 came before reference edge 32. The sampler cannot answer
it: it takes the level of fb, a pulse about one ring period wide, so fb that leads by more than
the pulse reads late (design review R16). `race` answers it by count instead:

- A Gray-coded count of fb edges is cleared while the chain is held, as in `lock_det`.
- N is that count taken on the reference falling edge after edge 32, where no fb edge of a
  locked loop falls.
- P is bit 0 of the binary count (fb divided by two) taken on reference edge 32.
- `fast` = 1 when N > 32, or when N = 32 and P = 0.

On a tie fb edge 33 has not come by the falling edge, so the parity at edge 32 tells whether fb
edge 32 had. The decision is registered on reference edge 33 with `decided`, and the search
takes it only then. A ring fast by any amount reads fast, so the binary search holds over the
whole range of bands.

## Acquisition time-out

A band that cannot reach the target never locks: the pump rails and the accumulated count never
holds still. This happens when the override names such a band, or when the ring has drifted
since the search. `seq` therefore counts the cycles of acquisition.

- After 1024 cycles in acquisition without lock, a new band search starts, also when the band
  came from the override. 1024 cycles is several times what the model's cold starts take from
  the release to the declared lock.
- Three such searches are allowed. The fourth time-out sets `acq_fail` in STATUS, and the loop
  stays in acquisition on the last band.
- Lock clears the count of searches. `acq_fail` is cleared only by reset, so a lock after it
  does not hide it.
- A loss of lock from the locked state restarts as before, from the search or the override band.

With no band that reaches the target, `acq_fail` comes about 41 us after reset (5098 cycles in
the `acq_fail` case of the logic bench).

## Lock detector

A Gray-coded count of fb edges, cleared while the divider is held, is taken on the reference
falling edge and compared with a count of reference edges since release. Their difference A is
sampled every cycle. Lock is declared when A has not changed for 96 consecutive cycles, and A
at that moment is kept. Lock is lost when A moves 2 from that value. A steady frequency error
therefore always ends in a loss (2 % in 73 cycles in the block test), unlike a count restarted
each window.

## Fractional path

`tri_gen` gives the modulator its 24-bit word. With the spread off it is FRAC. With the spread on
it is parked at (SSC_TOP + SSC_BOTTOM) / 2 until lock, and then moves down from there by SSC_STEP
each division, folding back at either end, so the profile is an exact reflection of a ramp. The
register defaults give 23.9952 to 23.8872 with N_INT = 23 at 31.5 kHz (913 a step at one step a
reference period).

The modulator runs whenever the fraction or the spread is non-zero. Its reset is synchronous and
no fb edge comes while the divider is held, so the top clears it with a flop (`fresh`) that is
set by `div_hold` and falls on the first fb edge after a release. Until then the divider word is
the modulator's reset value, `n_int - 16`. The word on the pins is
`p = clamp(p_mash + lengthen, 0, 15)`. The residue's code reaches the CDAC on the reference
falling edge before the pair it cancels (DIV_LAT = 2, the transistor chain's pipeline), and the
code is held at 32 while the pump is off.

## Gain calibration

The gain state G has 10 bits; the CDAC gain word is G[9:4]. G follows the G_PRESET register until
the loop first locks and then keeps its value, also through a re-search. In the locked state,
with the fraction or the spread on, a cycle whose residue flag says |r[n]| < 1/64 period is a
gated cycle. The regressor is the sign of the summed residue two edges back, x = sgn R[n-2],
with R = A3[n-1] - A3[n] from `residue` (`r_sum`, 0 where |R| < 1/8 period), because the ring
integrates the uncancelled charge of every earlier edge (doc/model.md, LMS). A 12-bit
accumulator moves by (MU x 8) >> s on each gated cycle with x not 0, up when e and x disagree
(e = +1 when fb led ref), and G = A[11:2]. The step shift s runs from 0 to 5: two reversals of
the sign of a 32-update block sum raise it, two blocks of one sign lower it.

The sampler has no trim of its own, so the phase offset loop moves the loop's locked phase onto
the sampler's threshold instead. The pump's and the CDAC's charge at zero phase would otherwise
hold fb tens of picoseconds off that threshold, the gated decisions would be one-sided and the
gain would walk to a rail. The loop runs on gated cycles only, where fb - ref is the loop's phase
and not the residue. It sums e over windows of four gated decisions and steps `bb_trim` (6-bit
signed, saturating) down when the sum exceeds +2 and up when it is below -2. `residue` subtracts
`bb_trim` / 256 of a ring period from the requantiser's input, so the DAC adds a standing charge
that its error feedback carries to a fraction of an LSB, and each step moves the locked phase by
about 1/256 of a ring period (1.3 ps at 3.0 GHz, +-41 ps over the range). A positive trim sinks,
and fb comes earlier. `residue` takes `bb_trim` over on the reference falling edge, because the
div edges sit beside the rising edges in lock. In integer mode the code stays at 32 and the trim
does nothing.

The gain holds until the trim has settled, that is until the trim has moved at most two steps
over 16 windows, or for 1024 running cycles at most; both restart when `run` falls. While the
trim ramps, e is one-sided and the gain would otherwise walk before the phase arrives.
`cal_fail` is set
when the gain word has been at 0 or 63 for 1024 consecutive updates and is cleared only by
reset (a word, not G itself: the gear keeps stepping G near a rail).

This is the rule that model/logic.py mirrors (doc/model.md, LMS).

## Crossings and reset

- The registers used on fb (N_INT, FRAC, SSC_*) are quasi-static: they must be written while the
  loop is held (bias wait) or accepted with a disturbance. Their paths are false paths.
- `run` reaches `tri_gen` through two flops on fb.
- `early` is taken by one flop on the reference falling edge. Only the LMS and the offset loop
  use it.
- `bb_trim` crosses into the div domain through one flop on the reference falling edge. It
  changes at most once in four gated cycles.
- `race` takes its Gray-coded fb count on the reference falling edge and fb divided by two on
  the rising edge. The count is off by one edge at most near an fb edge.
- `cap` is taken by two flops on the reference rising edge. It is read only during the edge
  check, where it is static unless the chain's delay sits on the capture's own flip.
- Every flop of the new modules resets asynchronously. `mash111` and `residue` reset
  synchronously from `fresh`, and their outputs are masked (`p`) or parked (`cdac_code`) until
  then, so no pin is unknown from reset on (reset bench).

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference, 125 MHz |
| clk_div | in | 1 | fb, retimed divider output |
| rst | in | 1 | asynchronous reset, active high |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 24 | register write, on the reference rising edge |
| reg_rdata | out | 24 | register read, one cycle after reg_addr |
| early | in | 1 | sampler: fb led ref (LMS and offset loop) |
| cap | in | 1 | retimer capture: the edge with margin, 1 = falling |
| bias_en | out | 1 | bias and ring on |
| preset | out | 1 | node A and vtune held at the preset level |
| preset_sel | out | 1 | preset level: 0 vmid, 1 quarter level |
| pump_en | out | 1 | 0 holds the PFD in reset |
| div_hold | out | 1 | divider chain reset |
| band | out | 5 | ring band, higher is slower |
| p | out | 4 | divider word, N = 16 + p, changes just after fb |
| cdac_code | out | 6 | CDAC code, offset binary, changes on the reference falling edge |
| cdac_gain | out | 6 | CDAC gain word, 16 = x1 |
| bb_trim | out | 6 | phase offset loop's trim, signed, 1/256 ring period a step (status; `residue` applies it to the CDAC code) |
| sel | out | 1 | retimer edge, 1 = falling |
| locked, cal_fail | out | 1, 1 | status |

Parameter DIV_LAT (default 2): div edges from a p word to the fb edge it shapes.

## Register map

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | N_INT | 4:0 | 24 | integer part of the ratio |
| 0x1 | FRAC | 23:0 | 0 | fractional part, / 2^24 |
| 0x2 | SSC_EN | 0 | 0 | spread on |
| 0x3 | SSC_TOP | 23:0 | 16696685 | top of the triangle (0.9952) |
| 0x4 | SSC_BOTTOM | 23:0 | 14884732 | bottom of the triangle (0.8872) |
| 0x5 | SSC_STEP | 15:0 | 913 | triangle step a division |
| 0x6 | MU | 3:0 | 8 | LMS step, in eighths of a gain word |
| 0x7 | G_PRESET | 9:0 | 256 | LMS gain state until the first lock (word 16) |
| 0x8 | BAND_OVR | 5, 4:0 | 0, 0 | bit 5 skips the search and uses bits 4:0 |
| 0x9 | STATUS | 23:0 | | read only, below |

| STATUS bits | field |
|---|---|
| 1:0 | state |
| 6:2 | band |
| 12:7 | CDAC gain word |
| 13 | locked |
| 14 | cal_fail |
| 20:15 | bb_trim |
| 21 | sel |
| 22 | sel_fail |
| 23 | acq_fail |

## Benches

`benches/logic.sh` (the `logic` command bench, `make logic` in rtl/) runs, in order: Verilator
lint of both tops and the MASH bench, the Python MASH self-test, Yosys read-in and synthesis of
`sabspread_logic`, the MASH bench in Icarus and Verilator with DIV_LAT 1 and 2 and its word-by-word
comparison, the reset bench in Icarus, and the cocotb benches in Icarus and then Verilator. It
prints `failures` (every failed check of both simulators) and `mash_mismatches`.

The cocotb benches (`tb/run_logic.py`, cocotb from PyPI) have three block tests and fourteen
closed-loop cases. The block tests drive `lms` with random flags and decisions against a
cycle-by-cycle reference of its rules (the gating test), `lock_det` with ideal clocks, and
`tri_gen` against the triangle of model/logic.py word by word. The
closed-loop cases put `sabspread_logic` around the model's plant (`model/plant.py`, parameters
from tests/cases/model_params_tt.json): each ref and fb rising edge comes from the plant, the
logic's pins go back to its controls after every edge, the divider words go back through
`set_modulus` so that a word shapes the fb edge DIV_LAT edges later, and the plant's `early`
and `cap` go to the logic. The plant sets `cap` at every modout edge from the chain's delay
(`chain_delay`, 23.4 ps, modout's rise at tt in retime_margin) against the capture's flips
(80 ps after the rising and 90 ps after the falling tap edge, the middle of the 10 ps steps
where the bench's sweep at tt flipped), and at random within 2 ps of a flip. The plant takes the CDAC code at the first edge of a pair, so when a
reference falling edge comes before the plant's next edge the bench clocks the logic with it
first, using a copy of the plant to look ahead. At start-up the bench measures how many
divisions the plant itself adds between `set_modulus` and its effect and shortens its own
pipeline by that.

| case | plant and setting | checks |
|---|---|---|
| cold_20_0, cold_24_0, cold_26_4 | tt example | band spans the target over the window and equals the band of model/logic.py around the same plant, lock within 5 us, mean ring frequency within 100 ppm over the last 1 us of 2 us after lock, no loss, vtune in the window |
| cold_spread | tt, spread at 3.0 GHz | the same, mean over one triangle, swing of 64-cycle means within 10 % of the programmed 4511 ppm |
| search_sweep | tt, nine ratios 20.0 to 26.4 | band spans the target and equals the model's |
| lms_from_low, lms_from_high | tt with a 6 ps sampler offset, spread at 3.0 GHz, G_PRESET 0 and 1023 | gain word within 2 of the ideal at the end of 200 us and from then on, trim off its rails, no cal_fail, no loss |
| lock_loss | tt, 24.1 | ring pushed six bands slow until lock is lost: loss, re-search, lock again, within 100 ppm |
| cal_fail | tt with the CDAC gain range cut to x0.95..x1.05 and its LSB to 0.4, ratio 24.5 | cal_fail set with the gain word at 63, and kept |
| edge_fall, edge_rise | tt, 24.0, modout 23.4 ps (the chain at tt) or 150 ps after the rising tap edge | `sel` 1 or 0 before the band search starts and after it, no `sel_fail`, STATUS bits 22:21, the same choice in model/logic.py |
| edge_unsettled | tt, 24.0, modout on the capture's flip, so `cap` is random | `sel_fail` set, `sel` kept at 1, the search still starts, the same in model/logic.py |
| retry_override | tt, 24.0, override on band 0 (4.46 GHz at the window's top) | released on band 0, a time-out, a search, lock; the band spans the target, within 100 ppm, no loss, no `acq_fail`; the same bands and lock in model/logic.py |
| acq_fail | tt with every band at half its frequency, 24.0 | four releases, `acq_fail` set, then in acquisition on the same band 16 us later with `acq_fail` kept and no lock; the same bands and `acq_fail` in model/logic.py |

## Results

From `bash benches/logic.sh` on the example tt parameters; both simulators give the same checks.

| check | result |
|---|---|
| lint, Yosys, MASH bench, reset bench | pass; mash_mismatches = 0; 12757 reset samples, none unknown |
| block tests | pass: no gain move without a residue flag; the trim walks four steps in four windows of gated early decisions; with early held high the trim reaches its rail before the gain first moves; cal_fail after exactly 1024 rail updates and kept; lock on edge 96; 9998 triangle words equal to the model's |
| cold starts, search_sweep, lock_loss | pass |
| lms_from_low, lms_from_high | pass: the word ends at 16 after 200 us from both rails against an ideal 16.1, within 2 words from 165 and 184 us after lock, trim 3 and 2 |
| cal_fail | pass: cal_fail at 301.0 us with the gain word at 63, kept |
| edge_fall, edge_rise, edge_unsettled | pass: `sel` 1, 0 and 1 (with `sel_fail`) from the search's start on, as in model/logic.py; the search starts on reference edge 37 (45 when `cap` never settles) |
| retry_override | pass: released on band 0, then after the time-out on band 10, lock at 11.18 us, -0.3 ppm; model/logic.py gives the same bands and the same lock time |
| acq_fail | pass: four releases on band 0, `acq_fail` after 5098 cycles and kept, no lock; the same in model/logic.py |

failures = 0 and listed_misses = 0 in both simulators, from `bash benches/logic.sh` with the
phase offset loop acting on the CDAC code. The whole bench takes about 8 minutes of one core.
