.subckt div23_tspc clk modin p rst modout out vdd vss
* P LATCH
Nq    p   modout q   vdd pmos_lvt nfin=1   $ minimum: drives only two gates
* A MASTER
NxaP1 xa1 out    vdd vdd pmos_lvt nfin=2   $ 3-high stack: 2 fins so xa rises in half a period
NxaP2 xa2 modout xa1 vdd pmos_lvt nfin=2
NxaP3 xa2 q      xa1 vdd pmos_lvt nfin=2
NxaP4 xa  clk    xa2 vdd pmos_lvt nfin=2   $ clock device next to xa: no charge sharing on clk high
NxaN1 xa  out    vss vss nmos_lvt nfin=1   $ single device to ground: 1 fin
NxaN2 xa  q      xa3 vss nmos_lvt nfin=2   $ q next to xa, so every M pulse empties xa3
NxaN3 xa3 modout vss vss nmos_lvt nfin=2
NxaN4 xa  rst    vss vss nmos_lvt nfin=1   $ sync reset; beats the 3-high pull-up (reset only)
* M MASTER
Nxm   out clk    xm  vdd pmos_slvt nfin=2  $ slvt, 2 fins: follows A within half a clock period at the fastest corner
* SLAVES WITH SHARED FOOT
NyaP  ya  clk    vdd vdd pmos_lvt nfin=1   $ precharge has half a period
NyaN  ya  xa     f   vss nmos_lvt nfin=2   $ evaluation sets clock-to-out: 2 fins
NymP  ym  clk    vdd vdd pmos_lvt nfin=1
NymN1 ym  xm     g   vss nmos_rvt nfin=2   $ rvt: a passed low on xm leaks little into ym
NymN2 g   modin  f   vss nmos_lvt nfin=2   $ modin moves only while xm = 0 holds this stack open
Nft   f   clk    vss vss nmos_lvt nfin=3   $ shared foot: 3 fins, it sinks either slave
* OUTPUT STAGES
NoP   out ya     vdd vdd pmos_lvt nfin=2   $ drives cell 2's clock (5 gates + 1 fF wire)
NoN1  out clk    o1n vss nmos_lvt nfin=2
NoN2  o1n ya     vss vss nmos_lvt nfin=2
NmP   modout ym  vdd vdd pmos_lvt nfin=2   $ chain output: retimer input, own latch and A master
NmN1  modout clk m1n vss nmos_lvt nfin=2
NmN2  m1n    ym  vss vss nmos_lvt nfin=2
* WIRE LOAD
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
