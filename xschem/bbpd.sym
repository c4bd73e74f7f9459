v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="bang-bang sampler: .subckt bbpd in blocks/bbpd.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -10 -80 -10 {}
T {ref} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {fb} -75 4 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {early} 75 -16 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {vdd} 5 -28 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {vss} 5 16 0 0 0.2 0.2 {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} 80 -90 0 1 0.3 0.3 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ref dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=fb dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=early dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
