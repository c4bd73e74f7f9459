v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="charge DAC: .subckt cdac in blocks/cdac.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -140 -80 -140 {}
T {win} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
T {d0} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
T {d1} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {d2} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {d3} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {d4} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {d5} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {g0} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {g1} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {g2} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {g3} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {g4} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {g5} -75 94 0 0 0.2 0.2 {}
L 4 80 -140 100 -140 {}
T {a} 75 -146 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
T {samp} 75 -126 0 1 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {preset} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {ibias} -75 134 0 0 0.2 0.2 {}
L 4 0 -180 0 -160 {}
T {vdd} 5 -158 0 0 0.2 0.2 {}
L 4 0 160 0 180 {}
T {vss} 5 146 0 0 0.2 0.2 {}
P 4 5 -80 -160 80 -160 80 160 -80 160 -80 -160 {}
T {@symname} -80 -220 0 0 0.3 0.3 {}
T {@name} 80 -220 0 1 0.3 0.3 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=win dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=d0 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=d1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d3 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d4 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d5 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=g0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=g1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=g2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=g3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=g4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=g5 dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=a dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=samp dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=preset dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=ibias dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
