v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="retiming flop: .subckt retime in blocks/retime.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -20 -80 -20 {}
T {d} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {sel} -75 14 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {q} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {cap} 75 14 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {vss} 5 26 0 0 0.2 0.2 {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} 80 -100 0 1 0.3 0.3 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=sel dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=cap dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
