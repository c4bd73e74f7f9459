* div23_tspc: first 2/3 cell of the sabspread divider chain (clocked by the ring tap, full swing)
*
* Logic (two TSPC flops and one latch), at each rising clk edge:
*   A' = NOR(A, M & q)     A  = out (clock of the next cell)
*   M' = modin & A         M  = modout (one clk period wide, once per output cycle with modin high)
*   q  = p, followed while M = 0, held while M = 1 (p is sampled at the rising edge of modout)
* Without modin the cell divides by 2 (A = 1,0,1,0). With modin high at the edge where A = 1,
* M rises; at the next edge A stays low if q = 1: that output cycle lasts 3 clk periods.
* In the chain (cell 1 of four) N = 16 + 8 p3 + 4 p2 + 2 p1 + p0; cell 1's modout is the chain
* output. When p is sampled (the same as the 34-device cell): each cell latches its p on the
* rising edge of its own modout; cell 1 latches p0 on the rising edge of its modout (the chain
* output edge t0), cells 2, 3, 4 latch p1, p2, p3 about 1, 3 and 7 ring periods before t0.
* The p word latched at t0 sets the cycle that begins at t0. Logic that writes p after the fb
* edge that follows t0(n) sets the cycle from t0(n+1) to t0(n+2); p must be stable from 8 ring
* periods before t0(n+1) until just after t0(n+1) (16 is the shortest cycle).
*
* rst = 1: synchronous reset with the clk running: A -> 0 at the next clk edge, then M -> 0;
* out stays low, so cells 2-4 stop with their clock low (they force themselves, see div23).
* Release: the first rising clk edge after rst falls sets A = 1 (o1 rises).
*
* Flop style: TSPC (p master, precharged n slave, n output stage). A and M are each high for
* one clk period at a time, so no TSPC output has to stay high across an edge (it would dip).
* - M master: one PMOS pass device, xm = A while clk low, off while clk high. It passes A's
*   high fully; a low settles near 0 (the pass is slvt, the evaluate device it drives is rvt,
*   so the passed low leaks little into ym while clk is high; this cell's clk-high phase is
*   half a ring period). Cells 2-4 cannot use this (see div23).
* - modin enters the M slave's evaluate stack instead of the master: modin (cell 2's modout)
*   moves only after a rising edge of A, i.e. after a clk edge at which A was 0, where xm = 0
*   keeps the stack open whatever modin does.
* - p latch: one PMOS pass device gated by modout (passes p high fully; a low settles close to
*   0 over the >= 8 ring periods p is stable before it is latched; q only gates the A master).
* - The two slaves share their clocked foot: A and M are never 1 together, so at most one of
*   ya, ym discharges at an edge, and each is cut from the other by its own off input device.
* - In the A master the q device sits next to xa and the M device at the bottom: the middle
*   node is emptied by every M pulse, so it cannot lift xa when M rises (xa floats low then);
*   this replaces the separate emptying device of the 34-device cell.
* Devices: 22 (was 34: no modin, A or M inverters, a one-device latch, shared slave foot).
* Sizes: 2 fins in series stacks and on nodes that set the clock-to-out (this cell runs at the
* ring rate), 1 fin for single devices and the latch.
* Measured (benches/divchain.py, chain of four with the retimer, ideal 20 ps-edge clock at
* 1.2 f_rail, f_rail measured on the vco block at band 0, vtune 0, wl = 1; p = 0 and p = 15):
* the chain divides 16 and 31 at tt (7.95 GHz), ss_hot (4.78), ss_cold (5.57), ff_cold
* (13.23), ff_hot (11.34). benches/retime_margin.py: mo1 moves 11-54 ps after the rising tap
* edge at tt, ss_hot, ff_cold, wire loads x1 and x2. p timing checked in transistors at tt,
* 3.6 GHz, 11 cycles of mixed N, all four bits written 60 ps after t0(n), or 8 periods before
* t0(n+1): every cycle had its intended length (scratch run, see the block report).
.subckt div23_tspc clk modin p rst modout out vdd vss
* --- p latch: PMOS pass, open while modout is low, closes on its rising edge
Nq    p   modout q   vdd pmos_lvt nfin=1   $ minimum: drives only two gates
* --- A master: xa = NOT(A + M q + rst) while clk low
NxaP1 xa1 out    vdd vdd pmos_lvt nfin=2   $ 3-high stack: 2 fins so xa rises in half a period
NxaP2 xa2 modout xa1 vdd pmos_lvt nfin=2
NxaP3 xa2 q      xa1 vdd pmos_lvt nfin=2
NxaP4 xa  clk    xa2 vdd pmos_lvt nfin=2   $ clock device next to xa: no charge sharing on clk high
NxaN1 xa  out    vss vss nmos_lvt nfin=1   $ single device to ground: 1 fin
NxaN2 xa  q      xa3 vss nmos_lvt nfin=2   $ two in series: 2 fins each; q next to xa (see header)
NxaN3 xa3 modout vss vss nmos_lvt nfin=2
NxaN4 xa  rst    vss vss nmos_lvt nfin=1   $ sync reset; beats the 3-high pull-up (reset only)
* --- M master: xm = A while clk low (PMOS pass, off while clk high)
Nxm   out clk    xm  vdd pmos_slvt nfin=2  $ slvt, 2 fins: follows A within half a 13 GHz period
* --- slaves, precharged on clk low, evaluated on clk high, shared foot f
NyaP  ya  clk    vdd vdd pmos_lvt nfin=1   $ precharge has half a period
NyaN  ya  xa     f   vss nmos_lvt nfin=2   $ evaluation sets clock-to-out: 2 fins
NymP  ym  clk    vdd vdd pmos_lvt nfin=1
NymN1 ym  xm     g   vss nmos_rvt nfin=2   $ rvt: a passed low on xm leaks little into ym
NymN2 g   modin  f   vss nmos_lvt nfin=2   $ modin in the evaluate stack (see header)
Nft   f   clk    vss vss nmos_lvt nfin=3   $ shared foot: 3 fins, it sinks either slave
* --- output stages: out = NOT ya, modout = NOT ym on clk high, held while clk low
NoP   out ya     vdd vdd pmos_lvt nfin=2   $ drives cell 2's clock (5 gates + 1 fF wire)
NoN1  out clk    o1n vss nmos_lvt nfin=2
NoN2  o1n ya     vss vss nmos_lvt nfin=2
NmP   modout ym  vdd vdd pmos_lvt nfin=2   $ chain output: retimer input, own latch and A master
NmN1  modout clk m1n vss nmos_lvt nfin=2
NmN2  m1n    ym  vss vss nmos_lvt nfin=2
* --- wire load on every net the cell drives
Cw_q q vss {0.15f*cfac*wl}
Cw_xa1 xa1 vss {0.15f*cfac*wl}
Cw_xa2 xa2 vss {0.15f*cfac*wl}
Cw_xa3 xa3 vss {0.15f*cfac*wl}
Cw_xa xa vss {0.15f*cfac*wl}
Cw_xm xm vss {0.15f*cfac*wl}
Cw_ya ya vss {0.15f*cfac*wl}
Cw_ym ym vss {0.15f*cfac*wl}
Cw_g g vss {0.15f*cfac*wl}
Cw_f f vss {0.15f*cfac*wl}
Cw_o1n o1n vss {0.15f*cfac*wl}
Cw_m1n m1n vss {0.15f*cfac*wl}
Cw_out out vss {0.15f*cfac*wl}
Cw_modout modout vss {0.15f*cfac*wl}
.ends div23_tspc
