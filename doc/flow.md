# Logic through the digital flow

The logic (`sabspread_logic`, the RTL files of the logic bench) is taken through Yosys and the
stock OpenROAD-flow-scripts asap7 platform by one script, `flow/run.sh`. Yosys reads the
SystemVerilog with its built-in slang front end (`SYNTH_HDL_FRONTEND = slang`), so the flow sees
the same source as Icarus and Verilator. The script runs the flow from synthesis to the final
report in a fresh folder, and `benches/flow_report.py` then reads the figures from the flow's own
reports. It stops with an error when a step fails, a report is missing or a line does not parse.

The command bench `flow` of the sign-off configuration runs the script in its own folder.
`make flow` runs it into `build/flow`, `make flow-drc` runs the kit's KLayout deck on that GDS and
`make flow-plot` draws it into `doc/plots/logic_layout.png`.

## Flow settings

| setting | value | why |
|---|---|---|
| `CORNER` | WC | synthesis maps against the slow cells |
| `CORNERS` | slow, fast, typ | repair and reports at SS (0.63 V, 100 C) and FF (0.77 V, 25 C); TT (0.70 V, 0 C) is loaded for the power figure |
| `CORE_UTILIZATION` | 45 % | room for the router, which converged in four passes |
| `PLACE_DENSITY` | 0.60 | platform default |
| `HOLD_SLACK_MARGIN` | 20 ps | the flow repairs hold at the fast corner with this margin |
| `NUM_CORES` | `FLOW_CORES`, by default the machine's cores up to 8 | the planted flow fault reruns the flow at the end of the whole run, on an otherwise idle machine; detailed routing and pin access take every thread, most other steps one (see Wall time) |

`flow/corner_report.tcl` runs after the stock final report. It reports the worst slack of every
path group at one corner at a time, because the stock report gives the worst over all corners
together. The bench takes setup at the slow corner and hold at the fast corner from it, and the
power at the typical corner from the stock report.

## Constraints

The SDC (`flow/constraint.sdc`) is in ps and fF, as the asap7 Liberty is.

| item | value | reason |
|---|---|---|
| `clk_ref` | 8000 ps | 125 MHz reference |
| `clk_div` | 4400 ps | shortest division, 16 ring periods at 3.6 GHz |
| uncertainty | 50 ps setup, 20 ps hold | ring and reference jitter with some margin |
| derate | late 1.05, early 0.95 | cells and nets, data and clock |
| inputs | `BUFx2` drive | analog blocks and the register port drive the logic through small buffers |
| outputs | 10 fF | gate of the analog block plus its route |
| `reg_*` in, `reg_rdata` out | 3200 ps max, 0 min | driven and read by registers on `clk_ref` in the chip's control block |
| `rst` | 2000 ps max | released by the chip's reset synchroniser on `clk_ref` |
| `early` | 1000 ps max | the sampler decides on the ref rising edge and is read on the falling edge |
| `cap` | 2000 ps bound, no hold | asynchronous, into a two-register synchroniser |
| analog controls, `cdac_code` | 2000 ps max | the CDAC code leaves on the ref falling edge and must be at the switches 2 ns before the next rising edge |
| `p` | 2200 ps max on `clk_div` | the divider word must reach the 2/3 cells within half of the shortest division |

The two clocks are not related by the timer. Each crossing keeps a bound instead, set with
`set_max_delay -ignore_clock_latency` and with its hold check removed:

- div to ref, 3000 ps. In lock a div edge comes within 1 ns of a ref rising edge (2.5 ring
  periods at the slowest band plus the retimer), and the crossing words are read on the next ref
  falling edge, 4 ns after that rising edge. The edge counts cross in Gray code, and the race's
  tie toggle is read near a div edge by design (design review R16).
- ref to div, 4400 ps. The register words are static while the divider runs, `run` passes a
  two-register synchroniser, and `div_hold` holds the chain, whose first edge comes 16 ring periods
  after the release.

The minimum input delays are 0 ps against the ideal clock edge, so every input path gets hold
buffers that cover the whole clock tree latency. Many of the flow's hold buffers sit on the
register port's inputs for this reason.

## Figures

| figure | value |
|---|---|
| setup slack, slow corner | 1.328 ns (clk_div group) |
| hold slack, fast corner | 0.018 ns |
| router and antenna violations | 0 (router: 952, 72, 20, 0 over four passes) |
| power, typical corner (vectorless) | 3.80 mW |
| cells without fill and taps | 5704, of which 627 registers, 581 repair buffers and 90 clock cells |
| cell area | 700 um2, 51 % of the core |
| wall time on 4 threads | 7.6 minutes (457 s), of which detailed routing 3.3 and global routing 0.8: a `bash flow/run.sh` run with `FLOW_CORES=4` of commit feebbd8, on a machine shared with other runs (in the whole run of commit 47e7335, on four threads beside the other benches: 20.1 minutes) |

These come from `signoff sim signoff/sabspread.toml flow --corner tt` at commit f2d1833 (the
configuration, SDC and scripts of this page), which printed every row met. An earlier run of
`flow/run.sh` into `build/flow` with the same configuration and SDC gave the same slacks and counts,
and so did the two runs of the next section.

The power is OpenSTA's vectorless estimate with its default activity on the inputs, so it is a
coarse figure. The row that reads it is a stretch row.

The routed layout, metals M2 to M7 (`make flow-plot`, from the GDS of the run in `build/flow`):

![routed logic](plots/logic_layout.png)

## Wall time

Seconds of each stage (ORFS's elapsed table) in two `bash flow/run.sh` runs on the same machine,
shared with other simulations: commit feebbd8 with `FLOW_CORES=4`, and the same flow with
`FLOW_CORES=2`. Every stage's database had the same SHA-1 in both runs, and the figures were
the same, so the thread count changes the time only.

| stage | 4 threads | 2 threads | threads busy at 4 (CPU / wall) |
|---|---|---|---|
| synthesis (Yosys, `1_synth`) | 19 | 18 | 1.0 |
| floorplan, tapcells, PDN | 29 | 38 | 1.0 |
| placement (`3_1` to `3_5`) | 74 | 86 | 1.3 |
| CTS with repair | 26 | 41 | 1.4 |
| global routing, with pin access and repair | 51 | 97 | 2.9 (pin access 28 s of it) |
| detailed routing, with pin access | 197 | 399 | 3.4 |
| filler cells, density fill step, GDS merge | 14 | 16 | 1.0 |
| final report (RCX, STA, corner report, images) | 25 | 27 | 1.3 |
| whole script | 457 | 744 | |

Detailed and global routing are more than half of the time on four threads and scale with the
threads (their time halved from two to four; the one-thread stages were slower in the second run
too, as the machine was busier). The other stages run on one or two threads, and each OpenROAD
stage spends about 5 s loading the three Liberty corners. So the default is the machine's cores
up to 8. The sign-off tool counts a command bench as one core and sets `OMP_NUM_THREADS=1` for
it, which a plain `nproc` would follow, so the script counts the cores without it. The router
does not follow that variable: pin access alone, on the global route's database with
`OMP_NUM_THREADS=1` and four threads set, took 26 s with 102 s of CPU. Eight threads were not
measured here; from the scaling above the two routing stages would take about 2.5 minutes
instead of 4.1 on an idle 8-core machine.

The steps after routing that the figures do not read are short: the GDS merge took 2.6 s, the
filler cells and the (disabled) density fill step 5-6 s each, mostly loading the design, and the
final report's images a few seconds. `make flow-drc` and `make flow-plot` read the GDS of
`make flow`, so they stay in the script. No routing or repair setting was changed: those that
would save time change what is routed.

## Planted fault

`tests/faults/sdc_crossing_in_ns.patch` writes the div-to-ref bound as 3, in ns, where the SDC is
in ps. The flow then holds the crossings to 3 ps, cannot repair them, and the setup row fails.
The flow bench on a patched copy at commit f2d1833 printed a setup slack of -0.196 ns at the slow
corner (row `flow_setup` missed), with the hold and violation rows still met, after 18.8 minutes.
`bash flow/run.sh` with `FLOW_CORES=4` on a patched copy of commit feebbd8, on the shared machine
of the Wall time section, printed a setup slack of -0.1955 ns, hold 0.018 ns and 0 violations
after 557 s. The stages up
to global routing took about as long as without the patch; detailed routing took 276 s instead of
197, as the router needed six passes (821, 74, 29, 2, 2, 0 violations), the last one on
stubborn tiles with a peak of 6.7 GB (the memory on eight threads was not measured).

## KLayout DRC

The kit's KLayout deck (`make flow-drc`) is not part of the bench, because it took 28 CPU-minutes
(one core) on the GDS of the run in `build/flow`, which the whole run's time does not allow. That
run reported 212 items, where the router and the antenna check reported none:

| check | items | where |
|---|---|---|
| M1.S.2 (the deck names it with a blank) | 107 | top level |
| V1.S.4 | 33, 6 | top level, inside DFFASRHQNx1 and DFFHQx4 |
| M4.S.5, M4.S.3 | 20, 2 | top level |
| M1.S.6 | 16 | top level |
| LIG.LISD.S.7 | 12 | inside TIEHIx1 and TIELOx1 |
| V0.S.1 | 5 | inside DFFASRHQNx1, TIEHIx1 and TIELOx1 |
| LIG.S.4-5, LIG.SDT.S.8, GATE.ACTIVE.S.4 | 6 | inside DFFHQx4, DFFASRHQNx1 and AO211x2 |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 5 | inside the power grid's via cells |

The items inside the kit's cells and vias come with the platform. The 178 at the top level lie in
the flow's M1, V1 and M4 and have not been traced to a cause yet, so the row `flow_violations`,
which counts the router's and the antenna check's violations, does not cover them.

## Known limits

- OpenSTA warns (STA-1111) that the FF library's XOR2, XNOR2 and HA cells carry a combinational
  arc that the SS library types differently. The paths through those cells at the fast corner
  were not examined apart from the report.
- The flow's `make lvs` fails as installed, so the routed netlist is not compared with the GDS.
