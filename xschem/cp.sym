v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="charge pump: .subckt cp in blocks/cp.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -60 -80 -60 {}
T {up} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {upb} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {dn} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {dnb} -75 -6 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {a} 75 -66 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vpre} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {preset} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {ibias} -75 54 0 0 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} 5 66 0 0 0.2 0.2 {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} -80 -140 0 0 0.3 0.3 {}
T {@name} 80 -140 0 1 0.3 0.3 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=up dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=upb dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=dnb dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=a dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vpre dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=preset dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
