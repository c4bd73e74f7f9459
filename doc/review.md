# Review table

Each finding of the design review of the plan (R1..R10, "Design review of the plan") and each
case of the second review ("Cases from a second review of the plan", cases 1-4), with the test
or run in this project that answers it, or the part that will. The latest figures are in
doc/results.md, each with the run that made it.

## First review (R1..R10)

| finding | answered by | state |
|---|---|---|
| R1 loop polarity | `benches/polarity.py`: PFD, pump, CDAC at its zero code, loop filter, bias and ring in transistors, open loop, the reference leading an ideal feedback clock by 100 ps for ten cycles: vtune must fall and the ring speed up. Row `r1_polarity` (ring_df_mhz >= 0.5 MHz at tt) in signoff/sabspread.toml; the planted fault `cp_polarity_swap` (tests/faults/cp_polarity_swap.patch, a patch signoff applies to a copy) swaps the pump's directions and must fail that row. The behavioural loop (`make behav`) pulls in from 50 mV on either side. The model test that the canceller lowers in-band noise comes with the model (pending `model`). | answered in transistors; model part open |
| R2 LMS gating and sign | `rtl/residue.sv` makes the abs(r) < 1/64 flag and sgn(r) the LMS needs, checked by the RTL bench (tb/tb_mash.sv); the LMS itself, its RTL test of the gating and the model's convergence from both rails are not built yet | open: `lms`, `model` on signoff/pending |
| R3 fractional search and lock | the sequencer, band search and model cold starts are not built yet | open: `seq`, `band_search`, `model` on signoff/pending |
| R4 divider at the rail | `benches/divchain.py`: the four-cell chain clocked at 1.2 x the ring's measured rail frequency (fastest band, vtune 0 V), p = 0 and p = 15, every output period checked; run at all five corners while the cells were designed (the block headers and the helper reports behind them give the table). Not in CI: it is a design bench, not a signoff row. | answered by a bench, run by hand |
| R5 bandwidth as -3 dB | the model rows at 15 corner-frequency points and an RC sweep come with the model; the loop filter is sized from the measured Kvco (blocks/lf.sp) | open: `model` |
| R6 retimer window | `benches/retime_margin.py`: delay from the tap edge to cell 1's modout and the margin to the sampling edge at 2.3 and 3.6 GHz, sel = 0 and 1, wire loads x1 and x2; the falling edge (sel = 1) keeps 33.7-48 % at tt, ss_hot and ff_cold, the rising edge under 12 %, so the loop benches use sel = 1 | answered by a bench, run by hand; the logic's choice of sel is open (`seq`) |
| R7 in-cycle charge timing | `benches/frac.py` prints vtune ripple, node-A in-cycle swing and the fb - ref spread of the fractional run with the CDAC cancelling and, side by side, with the CDAC at its zero code | answered (figures in doc/results.md) |
| R8 jitter by source | the model's jitter by source and a pytest of its integrator | open: `model` |
| R9 band search reach | band search and a dense model sweep of targets | open: `band_search`, `model` |
| R10 simulation time | `benches/speed.py` (`make speed`): a 100 ns closed-loop run at tt, timed; README "Simulation time" gives the figures and the `minutes` set from them; the loop and frac runs start near lock from .ic; the first whole .ci/run took 77 minutes on 8 cores | answered |

## Second review (cases 1-4)

Each case was read against the plan and held for it. The logic each case concerns is built in
rtl/, except the retimer's capture output; what is still open is written into the row of the part
that carries it.

| case | held for the plan? | state |
|---|---|---|
| 1 lock detector keeps lock 2 % off | yes: counts restarted each window read 31 or 32 of 32 at -2 %, inside +-1, so loss never fires below ~3 % | answered in the RTL: `lock_det` keeps the accumulated divider-minus-reference count, locks after it holds still for 96 cycles and lets go when it moves by 2; its block test in the logic bench (tb/test_lock_det.py) holds lock through +-1 ns of fb wander and loses it 73 cycles after fb goes 2 % slow, and the closed-loop case lock_loss loses and regains lock around the plant |
| 2 static offset rails the LMS | yes: with a constant `early`, the update is a constant times sgn(r[n-1]), whose mean is not zero when r[n] is near 0 | open (`lms`): the RTL has the offset loop as the rule states (256-cycle windows, limit 32, 5-bit trim, the LMS on the trimmed decision), and its block test passes; around the plant with pump, CDAC and a 6 ps sampler offset the gain stays at whichever rail it starts on (logic bench cases lms_from_low and lms_from_high, doc/failures.md), as in the model |
| 3 retimer edge has nothing to choose from | yes: no block reports the chain delay | still open, listed under `seq`: the margins show the rising edge never safe and the falling edge safe at every corner run, so `seq` drives a fixed sel = 1; the capture output that would let it choose is not built |
| 4 sixth comparison on the wrong side | yes: raising vtune slows the ring, so a band fast at vmid may need the slower neighbour, and a three-quarter-point comparison of a slow band tells nothing | answered in the RTL: `band_search` ends on the band just slow at vmid, compares it again at the quarter level (`preset_sel` = 1) and takes the faster neighbour if still slow; the logic bench's cold starts at 20.0, 24.0, 26.4 and with spread end on a band that spans the target. The select input and the quarter level in `bias` are not built in the blocks |
