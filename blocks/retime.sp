.subckt retime d clk sel q cap vdd vss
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
* CAPTURE: LATE CLOCK
* The tap, inverted and delayed by about a quarter of a 3 GHz period, is sampled on the rising
* edge of d. cap = 1 when d rose less than the delay after a rising tap edge, where only the
* falling edge keeps margin. The RC sets most of the delay, so it spreads with rfac and cfac
* (+-20 % each) more than with the devices.
NkP   kb   clk  vdd vdd pmos_lvt nfin=1   $ one fin: a small extra load on the tap
NkN   kb   clk  vss vss nmos_lvt nfin=1
Rk    kb   k    {34k*rfac}
Ck    k    vss  {3f*cfac}
* CAPTURE: TSPC FLOP CLOCKED BY D
* k is a slow ramp, so the first stage's threshold sets where the delay ends. The 2-fin PMOS
* stack against a 1-fin rvt NMOS puts it near vdd/2, and both tap edges then come out of the RC
* delayed alike.
NaP1  a1   k    vdd vdd pmos_lvt nfin=2
NaP2  a    d    a1  vdd pmos_lvt nfin=2
NaN   a    k    vss vss nmos_rvt nfin=1
NbP   b    d    vdd vdd pmos_lvt nfin=1   $ precharge while d is low; minimum: d rises once a division
NbN1  b    a    b1  vss nmos_lvt nfin=1
NbN2  b1   d    vss vss nmos_lvt nfin=1
NoP   capb b    vdd vdd pmos_lvt nfin=2   $ 2 fins: overrides the keeper within d's high period
NoN1  capb d    o1  vss nmos_lvt nfin=2
NoN2  o1   b    vss vss nmos_lvt nfin=2
* CAPTURE: OUTPUT AND KEEPER
* capb floats while d is low, about 8 ns a division cycle, so a weak inverter from cap holds it.
NcP   cap  capb vdd vdd pmos_lvt nfin=2   $ drives cap's wire to the logic
NcN   cap  capb vss vss nmos_lvt nfin=2
NhP   capb cap  vdd vdd pmos_rvt nfin=1   $ rvt keeper: weaker than the 2-fin lvt stage above
NhN   capb cap  vss vss nmos_rvt nfin=1
* WIRE LOAD
Cw_selb selb vss {0.15f*cfac*wl}
Cw_c c vss {0.15f*cfac*wl}
Cw_x x vss {0.15f*cfac*wl}
Cw_y y vss {0.15f*cfac*wl}
Cw_y1 y1 vss {0.15f*cfac*wl}
Cw_z1 z1 vss {0.15f*cfac*wl}
Cw_q q vss {0.15f*cfac*wl}
Cw_kb kb vss {0.15f*cfac*wl}
Cw_a1 a1 vss {0.15f*cfac*wl}
Cw_a a vss {0.15f*cfac*wl}
Cw_b b vss {0.15f*cfac*wl}
Cw_b1 b1 vss {0.15f*cfac*wl}
Cw_o1 o1 vss {0.15f*cfac*wl}
Cw_capb capb vss {0.15f*cfac*wl}
.ends retime
