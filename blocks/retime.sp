.subckt retime d clk sel q vdd vss
* CLOCK SELECT: C = CLK XOR SEL
NsbP  selb sel  vdd vdd pmos_lvt nfin=1   $ static select, also the clk inverter's source
NsbN  selb sel  vss vss nmos_lvt nfin=2   $ sinks the clk inverter's pull-down current while sel = 1
Nt0N  clk  selb c   vss nmos_lvt nfin=2   $ passes clk while sel = 0; 2 fins keep c's edges
Nt0P  clk  sel  c   vdd pmos_lvt nfin=2   $ sharp into the flop's 4 clock gates
NiP   c    clk  sel vdd pmos_lvt nfin=2   $ NOT clk while sel = 1, sourced from sel
NiN   c    clk  selb vss nmos_lvt nfin=2  $ sourced from selb
* MASTER: X = D WHILE C IS LOW
Nx    d    c    x   vdd pmos_slvt nfin=2  $ slvt: a passed low settles nearer 0
* SLAVE AND OUTPUT
NyP   y    c    vdd vdd pmos_lvt nfin=2   $ precharges the 3-fin output gates in half a period
NyN1  y    x    y1  vss nmos_rvt nfin=2   $ rvt: a passed low on x leaks little into y
NyN2  y1   c    vss vss nmos_lvt nfin=2
NzP   q    y    vdd vdd pmos_lvt nfin=3   $ 3 fins drive fb, about 8 fF with its wire
NzN1  q    c    z1  vss nmos_lvt nfin=3
NzN2  z1   y    vss vss nmos_lvt nfin=3
* WIRE LOAD
Cw_selb selb vss {0.15f*cfac*wl}
Cw_c c vss {0.15f*cfac*wl}
Cw_x x vss {0.15f*cfac*wl}
Cw_y y vss {0.15f*cfac*wl}
Cw_y1 y1 vss {0.15f*cfac*wl}
Cw_z1 z1 vss {0.15f*cfac*wl}
Cw_q q vss {0.15f*cfac*wl}
.ends retime
