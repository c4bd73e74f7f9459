* vco stand-in (behavioural): the ring as a bounded quadrature oscillator at f(band, vtune).
* f = f0(band) - Kvco (vtune - vmid), f0(band) = 3.615 GHz - 40 MHz x band (higher code =
* slower; band 15 gives 3.015 GHz at vmid), Kvco = 1.5 GHz/V (vtune up = slower; the
* transistor ring's band was reported to this work as spanning ~18 % of f over the 0.35 V
* control window, 0.54 GHz / 0.35 V at 3 GHz), f bounded to 0.5 .. 6 GHz; vmid = vdd/2 - 0.025 V.
* tap swings vss..vdd (high while cos > 0) with ~20 ps 10-90 % edges at 3 GHz; ringp and ringn
* swing +-0.3 V about vdd/2 in antiphase, ringp in phase with tap.
* B-sources only.
.subckt vco vtune b0 b1 b2 b3 b4 ringp ringn tap vdd vss
Bbc bc vss V=0.5*(1+tanh((V(b0,vss)-0.5*V(vdd,vss))/0.02))
+ +2*0.5*(1+tanh((V(b1,vss)-0.5*V(vdd,vss))/0.02))
+ +4*0.5*(1+tanh((V(b2,vss)-0.5*V(vdd,vss))/0.02))
+ +8*0.5*(1+tanh((V(b3,vss)-0.5*V(vdd,vss))/0.02))
+ +16*0.5*(1+tanh((V(b4,vss)-0.5*V(vdd,vss))/0.02))
* frequency in GHz (as a node voltage, for the record)
Bfg fg vss V=min(max(3.615-0.04*V(bc,vss)-1.5*(V(vtune,vss)-(0.5*V(vdd,vss)-0.025)),0.5),6)
* quadrature oscillator x = cos, y = sin of the phase: C dx/dt = -w y, C dy/dt = w x
* (w = 2 pi f), plus amplitude control toward x^2 + y^2 = 1. The state stays within +-1, so
* the simulator's relative tolerances hold the phase (an integrated phase grows without bound).
* At the operating point (time = 0) x is held at 1 and y at 0.
Bx vss x I=1p*6.283185307e9*V(fg,vss)*(-V(y,vss)+0.1*(1-V(x,vss)^2-V(y,vss)^2)*V(x,vss))*u(time)
+ +1m*(1-V(x,vss))*(1-u(time))
Cx x vss 1p
By vss y I=1p*6.283185307e9*V(fg,vss)*(V(x,vss)+0.1*(1-V(x,vss)^2-V(y,vss)^2)*V(y,vss))*u(time)
+ -1m*V(y,vss)*(1-u(time))
Cy y vss 1p
* tanh(6 x): 10-90 % of the tap in ~19 ps at 3 GHz
Bsw sw vss V=tanh(6*V(x,vss))
Btap tap vss V=V(vdd,vss)*0.5*(1+V(sw,vss))
Bringp ringp vss V=0.5*V(vdd,vss)+0.3*V(sw,vss)
Bringn ringn vss V=0.5*V(vdd,vss)-0.3*V(sw,vss)
.ends vco
