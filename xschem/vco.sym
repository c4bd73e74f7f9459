v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="ring + band bank: .subckt vco in blocks/vco.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -50 -80 -50 {}
T {vtune} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {b0} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {b1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {b2} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {b3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {b4} -75 44 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {ringp} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ringn} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {tap} 75 -16 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} 5 56 0 0 0.2 0.2 {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} 80 -130 0 1 0.3 0.3 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vtune dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=b0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=b2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=b3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=b4 dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=ringp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ringn dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=tap dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
