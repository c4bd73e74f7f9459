.subckt div23 clk modin p rst modout out vdd vss
* P LATCH
Nq    p   modout q   vdd pmos_lvt nfin=1   $ minimum: drives only two gates
* A MASTER, RATIOED
NxaP  xa  clk    vdd vdd pmos_lvt nfin=1   $ weak pull-up (1 fin): the 2-fin pull-downs below win
NxaN1 xa  out    vss vss nmos_lvt nfin=2   $ 2 fins against 1: xa near 0 while A = 1
NxaN2 xa  q      xa3 vss nmos_lvt nfin=2   $ q next to xa, so every M pulse empties xa3
NxaN3 xa3 modout vss vss nmos_lvt nfin=2
* M MASTER
* Full levels on xm: it gates the evaluate stack for up to half a slow clock period, and a low
* passed by a single PMOS leaked enough to make cell 4 emit extra modout pulses at ff_hot.
Nabp  ab  out    vdd vdd pmos_lvt nfin=1   $ minimum: one gate load
Nabn  ab  out    vss vss nmos_lvt nfin=1
NxmP1 xm1 ab     vdd vdd pmos_lvt nfin=1   $ minimum
NxmP2 xm  clk    xm1 vdd pmos_lvt nfin=1   $ clock device next to xm: no charge sharing on clk high
NxmN  xm  ab     vss vss nmos_lvt nfin=1
* SLAVES WITH SHARED FOOT
NyaP  ya  clk    vdd vdd pmos_lvt nfin=1   $ precharge has half a period
NyaN  ya  xa     f   vss nmos_lvt nfin=1   $ minimum
NymP  ym  clk    vdd vdd pmos_lvt nfin=1
NymN1 ym  xm     g   vss nmos_lvt nfin=1   $ minimum
NymN2 g   modin  f   vss nmos_lvt nfin=1   $ modin moves only while xm = 0 holds this stack open
Nft   f   clk    vss vss nmos_lvt nfin=2   $ shared foot: 2 fins, it sinks either slave
* OUTPUT STAGES
NoP   out ya     vdd vdd pmos_lvt nfin=1   $ next cell's clock: 5 gates + 1 fF wire
NoN1  out clk    o1n vss nmos_lvt nfin=1
NoN2  o1n ya     vss vss nmos_lvt nfin=1
NmP   modout ym  vdd vdd pmos_lvt nfin=1   $ previous cell's modin + own latch and A master
NmN1  modout clk m1n vss nmos_lvt nfin=1
NmN2  m1n    ym  vss vss nmos_lvt nfin=1
* RESET
* The previous cell holds clk low during reset, so both outputs float and these set A = M = 0.
NrA   out    rst vss vss nmos_lvt nfin=1   $ holds A = 0 (and the next cell's clock low)
NrM   modout rst vss vss nmos_lvt nfin=1   $ holds M = 0 (latch open, no pending swallow)
* WIRE LOAD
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
