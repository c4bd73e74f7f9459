* div23: 2/3 cell for cells 2-4 of the sabspread divider chain (clk = previous cell's out)
*
* Same state table as div23_tspc (A' = NOR(A, M q), M' = modin & A, q = p latched on the rising
* edge of modout); cell 4 has modin tied high. Cells 2, 3, 4 latch p1, p2, p3 on the rising edge
* of their own modout, about 1, 3 and 7 ring periods before the chain output edge (cell 1's
* modout rising) that begins the division cycle they set (unchanged from the 35-device cell).
*
* - A master, ratioed: xa is pulled up by its clock device alone (1 fin, while clk is low) and
*   pulled down by A (2 fins) or by q in series with M (2 fins each). It sits at a ratioed low
*   while clk is low with A = 1 or M q = 1 (at most 0.10 V at the rising o1 edges, ff_hot,
*   2.3 GHz ring, p = 15: scratch diagnostic run); when clk rises the pull-up is off and xa
*   goes to 0. Saves the PMOS logic stack (A, M, q) of the 35-device cell.
* - M master: xm = A while clk low, a p latch on the A complement. It has full levels on
*   purpose: xm gates the evaluate stack for a whole clk-high phase (up to ~2 ns in cell 4 in
*   the loop), and a low passed by a single PMOS (as in div23_tspc) leaked enough through it to
*   make cell 4 emit extra modout pulses (failure met at ff_hot, see the block report).
* - modin enters the M slave's evaluate stack (no modin inverter, no NOR master): modin (the
*   next cell's modout) moves only after a rising edge of A, i.e. after a clk edge at which A
*   was 0, where xm = 0 keeps the stack open whatever modin does.
* - p latch: one PMOS pass device gated by modout (passes p high fully; a low settles close to
*   0 over the >= 8 ring periods p is stable before it is latched).
* - The two slaves share their clocked foot (A and M are never 1 together).
* - In the A master the q device sits next to xa, the M device at the bottom (see div23_tspc).
* rst = 1: asynchronous hold. Cell 1 stops with out low, so this cell's clk is low; two
* pull-downs force out = 0 and modout = 0 (and so the next cell's clk low). Release: the cell
* moves on the first rising edge of its clk (A rises first). Dynamic nodes: out and modout
* float while clk is low.
* Measured: as cells 2-4 of the chain in benches/divchain.py (see div23_tspc).
* Devices: 24 (was 35). Sizes: 1 fin (cells 2-4 see at most 1.2 f_rail / 2, 6.6 GHz at
* ff_cold), 2 fins where a device must win a ratio or sinks both slaves.
.subckt div23 clk modin p rst modout out vdd vss
* --- p latch: PMOS pass, open while modout is low, closes on its rising edge
Nq    p   modout q   vdd pmos_lvt nfin=1   $ minimum: drives only two gates
* --- A master (ratioed): xa = NOR(A, M q) while clk low; pulled up by the clock device alone
NxaP  xa  clk    vdd vdd pmos_lvt nfin=1   $ weak pull-up (1 fin): the 2-fin pull-downs below win
NxaN1 xa  out    vss vss nmos_lvt nfin=2   $ 2 fins against 1: xa near 0 while A = 1
NxaN2 xa  q      xa3 vss nmos_lvt nfin=2   $ q next to xa (see header); two in series: 2 fins each
NxaN3 xa3 modout vss vss nmos_lvt nfin=2
* --- M master: xm = A while clk low (p latch on the A complement; full levels: xm gates the
*     evaluate stack for up to half a slow-cell clock period, so a passed low would leak)
Nabp  ab  out    vdd vdd pmos_lvt nfin=1   $ minimum: one gate load
Nabn  ab  out    vss vss nmos_lvt nfin=1
NxmP1 xm1 ab     vdd vdd pmos_lvt nfin=1   $ minimum
NxmP2 xm  clk    xm1 vdd pmos_lvt nfin=1   $ clock device next to xm: no charge sharing on clk high
NxmN  xm  ab     vss vss nmos_lvt nfin=1
* --- slaves, precharged on clk low, evaluated on clk high, shared foot f
NyaP  ya  clk    vdd vdd pmos_lvt nfin=1   $ precharge has half a period
NyaN  ya  xa     f   vss nmos_lvt nfin=1   $ minimum
NymP  ym  clk    vdd vdd pmos_lvt nfin=1
NymN1 ym  xm     g   vss nmos_lvt nfin=1   $ minimum
NymN2 g   modin  f   vss nmos_lvt nfin=1   $ modin in the evaluate stack (see header)
Nft   f   clk    vss vss nmos_lvt nfin=2   $ shared foot: 2 fins, it sinks either slave
* --- output stages: out = NOT ya, modout = NOT ym on clk high, held while clk low
NoP   out ya     vdd vdd pmos_lvt nfin=1   $ next cell's clock: 5 gates + 1 fF wire
NoN1  out clk    o1n vss nmos_lvt nfin=1
NoN2  o1n ya     vss vss nmos_lvt nfin=1
NmP   modout ym  vdd vdd pmos_lvt nfin=1   $ previous cell's modin + own latch and A master
NmN1  modout clk m1n vss nmos_lvt nfin=1
NmN2  m1n    ym  vss vss nmos_lvt nfin=1
* --- reset: the previous cell holds clk low, so both outputs float and these set A = M = 0
NrA   out    rst vss vss nmos_lvt nfin=1   $ holds A = 0 (and the next cell's clock low)
NrM   modout rst vss vss nmos_lvt nfin=1   $ holds M = 0 (latch open, no pending swallow)
* --- wire load on every net the cell drives
Cw_q q vss {0.15f*cfac*wl}
Cw_xa xa vss {0.15f*cfac*wl}
Cw_xa3 xa3 vss {0.15f*cfac*wl}
Cw_ab ab vss {0.15f*cfac*wl}
Cw_xm1 xm1 vss {0.15f*cfac*wl}
Cw_xm xm vss {0.15f*cfac*wl}
Cw_ya ya vss {0.15f*cfac*wl}
Cw_ym ym vss {0.15f*cfac*wl}
Cw_g g vss {0.15f*cfac*wl}
Cw_f f vss {0.15f*cfac*wl}
Cw_o1n o1n vss {0.15f*cfac*wl}
Cw_m1n m1n vss {0.15f*cfac*wl}
Cw_out out vss {0.15f*cfac*wl}
Cw_modout modout vss {0.15f*cfac*wl}
.ends div23
