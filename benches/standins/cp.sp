* cp stand-in (behavioural): charge pump, Icp = 3 x the reference current (60 uA at 20 uA).
* up SINKS Icp from a (vtune falls, ring faster); dn SOURCES Icp into a; both on = no net
* charge. preset ties a to vpre (the bias block's preset level) through 1 kohm. The reference
* enters at ibias through a 10 kohm load from vdd (stands for the diode-connected PMOS) whose
* current is sensed, so the pump carries no current until the bias block sinks its reference.
* Soft compliance: each current fades within ~50 mV of the rail it runs into.
* B-sources only; upb and dnb are unused here (the transistor pump uses them).
.subckt cp up upb dn dnb a vpre preset ibias vdd vss
Vsen vdd nd 0
Rdio nd ibias 10k
Blu lu vss V=0.5*(1+tanh((V(up,vss)-0.5*V(vdd,vss))/0.02))
Bld ld vss V=0.5*(1+tanh((V(dn,vss)-0.5*V(vdd,vss))/0.02))
Blp lp vss V=0.5*(1+tanh((V(preset,vss)-0.5*V(vdd,vss))/0.02))
* up: sink from a
Bup a vss I=3*I(Vsen)*V(lu,vss)*tanh(max(V(a,vss),0)/0.05)
* dn: source into a
Bdn vss a I=3*I(Vsen)*V(ld,vss)*tanh(max(V(vdd,a),0)/0.05)
* preset: a to vpre through 1 kohm
Bpre vss a I=1m*(V(vpre,vss)-V(a,vss))*V(lp,vss)
.ends cp
