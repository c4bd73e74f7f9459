* retime: the chain output (cell 1's modout) retimed by the ring tap into fb (design review R6)
* sel = 0: d is sampled on the rising tap edge; sel = 1: on the falling tap edge.
* Clock select c = clk XOR sel: a transmission gate passes clk while sel = 0; an inverter on clk
* whose sources are sel (PMOS) and selb (NMOS) drives NOT clk while sel = 1 (while sel = 0 it
* is off or only pushes c the way the gate already drives it). sel is a static logic bit; the
* inverter draws its ~1 fF of clock charge a cycle from it.
* Flop: positive-edge on c. Master: one PMOS pass device, x = d while c low, off while c high
* (a true latch: d may move either way while c is high). It passes d's high fully; a passed low
* settles near 0 (slvt pass, rvt evaluate device: little leak into y). Slave: y precharged on
* c low, y = NOT x on c high; output stage q = NOT y on c high, held while c low, so q = d
* delayed to the sampling edge. d is a one-period pulse, so q never stays high across an edge
* (no TSPC output dip). q drives fb (about 8 fF) directly and is held by it while c is low.
* Measured (benches/retime_margin.py, 2.3 and 3.6 GHz, wire loads x1 and x2, chain at p = 0):
* sel = 1 keeps 33.7-48.1 % of a tap period between the mo1 edges and the sampling edge at tt,
* ss_hot and ff_cold (lowest: ss_hot, 3.6 GHz, x2), sel = 0 keeps 2.0-9.1 %; fb rose once per
* division cycle in every run, sel = 0 and 1. The logic should choose sel = 1.
* Devices: 13 (was 23: one-pass master instead of d inverter + input stage, 6-device clock
* select instead of 8, no output buffer).
.subckt retime d clk sel q vdd vss
* --- clock select c = clk XOR sel
NsbP  selb sel  vdd vdd pmos_lvt nfin=1   $ static select; also the source of the clk inverter
NsbN  selb sel  vss vss nmos_lvt nfin=2   $ sinks the clk inverter's pull-down current when sel = 1
Nt0N  clk  selb c   vss nmos_lvt nfin=2   $ TG passing clk when sel = 0: 2 fins keep c's edges
Nt0P  clk  sel  c   vdd pmos_lvt nfin=2   $ sharp into the 4 clock gates of the flop
NiP   c    clk  sel vdd pmos_lvt nfin=2   $ NOT clk when sel = 1 (source = sel)
NiN   c    clk  selb vss nmos_lvt nfin=2  $ (source = selb)
* --- master: x = d while c low (PMOS pass, off while c high)
Nx    d    c    x   vdd pmos_slvt nfin=2  $ slvt: a passed low settles nearer 0
* --- slave: y precharged on c low, y = NOT x on c high; q = NOT y on c high, held on c low
NyP   y    c    vdd vdd pmos_lvt nfin=2   $ precharges the 3-fin output gates in half a period
NyN1  y    x    y1  vss nmos_rvt nfin=2   $ rvt: a passed low on x leaks little into y
NyN2  y1   c    vss vss nmos_lvt nfin=2
NzP   q    y    vdd vdd pmos_lvt nfin=3   $ fb: about 8 fF; 3 fins give ~10 ps edges at tt
NzN1  q    c    z1  vss nmos_lvt nfin=3
NzN2  z1   y    vss vss nmos_lvt nfin=3
* --- wire load on every net the block drives
Cw_selb selb vss {0.15f*cfac*wl}
Cw_c c vss {0.15f*cfac*wl}
Cw_x x vss {0.15f*cfac*wl}
Cw_y y vss {0.15f*cfac*wl}
Cw_y1 y1 vss {0.15f*cfac*wl}
Cw_z1 z1 vss {0.15f*cfac*wl}
Cw_q q vss {0.15f*cfac*wl}
.ends retime
