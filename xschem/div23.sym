v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="2/3 cell: .subckt div23 in blocks/div23.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -30 -80 -30 {}
T {clk} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {modin} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {p} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {rst} -75 24 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {modout} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {out} 75 -16 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {vss} 5 36 0 0 0.2 0.2 {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
T {@symname} -80 -110 0 0 0.3 0.3 {}
T {@name} 80 -110 0 1 0.3 0.3 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=clk dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=modin dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=p dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=rst dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=modout dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
