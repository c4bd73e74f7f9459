* bias_start: start-up and shut-down of the bias block. header.sp (corner) and netlist.sp (bias
* subcircuit) are put beside this deck by bias_start.py from $HEADER and $NETLIST.
* en rises at 10 ns (20 ps edge) from the off state and falls at 310 ns. Each current output
* feeds a consumer diode (pmos_lvt nfin=5 from vdd, as in the pump); every bias line carries its
* 10 fF wire load; vbn feeds a CML-like tail gate (nmos_lvt nfin=88, drain at vdd).
.include header.sp
.include netlist.sp
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 10n 0 10.02n {vdd} 310n {vdd} 310.02n 0)
Xb en 0 icp idac vbn vmid vcm vdd vss bias
Npc icpd icpd vdd vdd pmos_lvt nfin=5
Npd idacd idacd vdd vdd pmos_lvt nfin=5
vmcp icpd icp 0
vmdac idacd idac 0
Ntail vdd vbn vss vss nmos_lvt nfin=88
vmeas vmid vmidl 0
Cw1 icp 0 {10f*cfac*wl}
Cw2 idac 0 {10f*cfac*wl}
Cw3 vbn 0 {10f*cfac*wl}
Cw4 vmidl 0 {10f*cfac*wl}
Cw5 vcm 0 {10f*cfac*wl}
.tran 10p 400n 0 100p
.control
run
wrdata bias_start.txt v(en) i(vmcp) i(vmdac) v(vbn) v(vmid) v(vcm) i(vdd)
.endc
.end
