v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
description="beta multiplier: .subckt bias in blocks/bias.sp, supplied at netlist use"
}
V {}
S {}
E {}
L 4 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {preset_sel} -75 -26 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {iref_cp} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {iref_dac} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {vbn} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {vpre} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vcm} 75 34 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 5 46 0 0 0.2 0.2 {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -80 -120 0 0 0.3 0.3 {}
T {@name} 80 -120 0 1 0.3 0.3 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=preset_sel dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=iref_cp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=iref_dac dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vpre dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vcm dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
