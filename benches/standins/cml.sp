* cml stand-in (behavioural): differential buffer. Output common mode vdd - 0.15 V, 0.3 V
* single-ended swing (limiting on ringp - ringn), outp in phase with ringp; the tail is on when
* vbn is above 0.2 V. Each output leaves through 500 ohm (the load resistor's source impedance)
* into the serializer load drawn in the loop. vcm (the AC-coupled input bias) is not used here.
.subckt cml ringp ringn vbn vcm outp outn vdd vss
Bon on vss V=0.5*(1+tanh((V(vbn,vss)-0.2)/0.02))
Bdif dif vss V=tanh(V(ringp,ringn)/0.05)
Bop op vss V=V(vdd,vss)-0.15*V(on,vss)+0.15*V(on,vss)*V(dif,vss)
Bon2 onn vss V=V(vdd,vss)-0.15*V(on,vss)-0.15*V(on,vss)*V(dif,vss)
Rop op outp {500*rfac}
Ron onn outn {500*rfac}
.ends cml
