# Review table

Each finding of the design review of the plan (R1..R10, "Design review of the plan") and each
case of the second review ("Cases from a second review of the plan", cases 1-4), with the test
or run in this project that answers it, or the part that will. "Answered" means the named
check exists and runs in `make test`; its latest figure is in docs/results.md.

## First review (R1..R10)

| finding | answered by | state |
|---|---|---|
| R1 loop polarity | `benches/polarity.py` (open loop: reference leads by 100 ps, ring must speed up), row `r1_polarity` of signoff/sabspread.toml at tt; planted fault `tests/faults/cp_polarity_swap.patch` ([[fault]] `cp_polarity_swap`) swaps the pump's directions and must fail that row | answered |
| R2 LMS gating and sign | RTL: `rtl/residue.sv` gives the abs(r) < 1/64 flag and sgn(r[n-1]); the LMS itself and its model convergence test are not built yet (pending `lms`) | open: lms and model |
| R3 fractional search and lock | the model and seq/band_search are not built yet (pending `model`, `seq`, `band_search`) | open |
| R4 divider at the rail | `benches/divchain.py`: the four-cell chain at 1.2 x the ring's rail frequency, p = 0 and p = 15 | see docs/results.md |
| R5 bandwidth as -3 dB | model rows (pending `model`) | open |
| R6 retimer window | `benches/retime_margin.py`: margin to the sampling edge at both band ends, sel = 0 and 1, wire loads x1 and x2 | see docs/results.md |
| R7 in-cycle charge timing | `benches/frac.py` prints vtune ripple and node-A in-cycle swing with the CDAC on and off | see docs/results.md |
| R8 jitter by source | model (pending `model`) | open |
| R9 band search reach | band_search and model (pending) | open |
| R10 simulation time | README "Simulation time": the measured speed of a 100 ns closed-loop run at tt, and each bench's `minutes` set from it | see README |

## Second review (cases 1-4)

| case | held for the plan? | state |
|---|---|---|
| 1 lock detector keeps lock 2 % off | yes: +-1 per window cannot see a slow drift | not built yet: the rule is in the `lock_det` row of signoff/pending |
| 2 static offset rails the LMS | yes: a constant `early` times sgn(r[n-1]) does not average to zero | not built yet: the rule is in the `lms` row of signoff/pending |
| 3 retimer edge has nothing to choose from | yes: no block reports the chain delay | still open, listed: `benches/retime_margin.py` shows the rising tap edge never safe (< 12 % margin) and the falling one safe everywhere (>= 39 %), so the benches use sel = 1; the capture output the sequencer needs is on the `seq` row of signoff/pending |
| 4 sixth comparison on the wrong side | yes: raising vtune slows the ring, so the slower neighbour is the cure | not built yet: the rule is in the `band_search` row of signoff/pending |
