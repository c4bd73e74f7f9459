# Review table

Each finding of the design review of the plan (R1..R10, "Design review of the plan") and each
case of the second review ("Cases from a second review of the plan", cases 1-4), with the test
or run in this project that answers it, or the part that will. The latest figures are in
doc/results.md, each with the run that made it.

## First review (R1..R10)

| finding | answered by | state |
|---|---|---|
| R1 loop polarity | `benches/polarity.py`: PFD, pump, CDAC at its zero code, loop filter, bias and ring in transistors, open loop, the reference leading an ideal feedback clock by 100 ps for ten cycles: vtune must fall and the ring speed up. Row `r1_polarity` (ring_df_mhz >= 0.5 MHz at tt) in signoff/sabspread.toml; the planted fault `cp_polarity_swap` (tests/faults/cp_polarity_swap.patch, a patch signoff applies to a copy) swaps the pump's directions and must fail that row. The behavioural loop (`make behav`) pulls in from 50 mV on either side. In the model, `test_r1_canceller_lowers_inband_noise` (tests/test_model.py) requires the quantization timing noise below 5 MHz to be lower with the canceller than without it, and higher with its sign reversed. | answered in transistors and in the model |
| R2 LMS gating and sign | `rtl/residue.sv` makes the abs(r) < 1/64 flag and sgn(r) the LMS needs, checked by the RTL bench (tb/tb_mash.sv). The model's `test_r2_lms_converges_from_both_rails` runs the LMS from both rails for 200 us with the pump, CDAC and sampler offsets of the parameter file; it is a listed miss (gain word near 2 from both rails), and `make model-study` shows why (doc/model.md) | open: `lms` on signoff/pending |
| R3 fractional search and lock | the model's cold starts at 20.0, 24.0 and 26.4 search with the modulator at the target ratio and give the settle_us rows; the RTL sequencer and band search are the logic's | model answered; `seq`, `band_search` open |
| R4 divider at the rail | `benches/divchain.py`: the four-cell chain clocked at 1.2 x the ring's measured rail frequency (fastest band, vtune 0 V), p = 0 and p = 15, every output period checked; run at all five corners while the cells were designed (the block headers and the helper reports behind them give the table). Not in CI: it is a design bench, not a signoff row. | answered by a bench, run by hand |
| R5 bandwidth as -3 dB | the model's bw_mhz and peaking_db rows (exact per-cycle map at each lock point) at every corner; `test_r5_r13_rc_sweep_holds_bandwidth_and_peaking` and `make model-study` sweep R1 and C over 0.64..1.44 (a listed miss on the example parameters) | model built; rows judged per corner |
| R6 retimer window | `benches/retime_margin.py`: delay from the tap edge to cell 1's modout and the margin to the sampling edge at 2.3 and 3.6 GHz, sel = 0 and 1, wire loads x1 and x2; the falling edge (sel = 1) keeps 33.7-48 % at tt, ss_hot and ff_cold, the rising edge under 12 %, so the loop benches use sel = 1 | answered by a bench, run by hand; the logic's choice of sel is open (`seq`) |
| R7 in-cycle charge timing | `benches/frac.py` prints vtune ripple, node-A in-cycle swing and the fb - ref spread of the fractional run with the CDAC cancelling and, side by side, with the CDAC at its zero code | answered (figures in doc/results.md) |
| R8 jitter by source | the model's jitter_ps with jitter_<source>_ps beside it (continuous transfer, reference-rate sources imaged to 100 MHz); tests/test_model_measure.py checks the integrator and the imaged charge spectrum against known answers | model built; row judged per corner |
| R9 band search reach | `test_r9_dense_target_sweep_locks_inside_the_window`: 33 targets 2.5-3.3 GHz on the example parameters, each locking with vtune 10 mV inside the window | model answered on the example; `band_search` RTL open |
| R10 simulation time | `benches/speed.py` (`make speed`): a 100 ns closed-loop run at tt, timed; README "Simulation time" gives the figures and the `minutes` set from them; the loop and frac runs start near lock from .ic; the first whole .ci/run took 77 minutes on 8 cores | answered |

## Second review (cases 1-4)

Each case was read against the plan and held for it. None of the logic it concerns is built
yet, except the retimer; each rule is written into the row of the part that will carry it.

| case | held for the plan? | state |
|---|---|---|
| 1 lock detector keeps lock 2 % off | yes: counts restarted each window read 31 or 32 of 32 at -2 %, inside +-1, so loss never fires below ~3 % | not built yet: `lock_det` row of signoff/pending holds the rule (loss when the accumulated divider-minus-reference count moves by 2 from its value at lock; lock only after it holds still over a window long enough to resolve the allowed error) |
| 2 static offset rails the LMS | yes: with a constant `early`, the update is a constant times sgn(r[n-1]), whose mean is not zero when r[n] is near 0 | not built yet: `lms` row holds the rule (a slow offset loop trims the sampler until `early` averages zero; the LMS uses only the corrected decision; model convergence with pump, CDAC and sampler offsets). The CDAC's charge at its zero code moves with node A (cdac_charge), and the sampler decides a few ps off the pump's lock point, so such offsets exist in this design |
| 3 retimer edge has nothing to choose from | yes: no block reports the chain delay | still open, listed under `seq`: the margins show the rising edge never safe and the falling edge safe at every corner run, so a fixed sel = 1 serves today; the capture output that would let the sequencer choose is not built |
| 4 sixth comparison on the wrong side | yes: raising vtune slows the ring, so a band fast at vmid may need the slower neighbour, and a three-quarter-point comparison of a slow band tells nothing | not built yet: `band_search` row holds the rule (end on the band just slow at vmid, compare again at the quarter point, take the faster neighbour if still slow; a select input and that voltage in `bias`) |
