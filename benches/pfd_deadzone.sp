* pfd_deadzone: PFD driving the charge pump, net charge into node A for small phase offsets.
* header.sp (corner) and netlist.sp (pfd and cp subcircuits) are put beside this deck by
* pfd_deadzone.py from $HEADER and $NETLIST.
* ref: 20 ps edges at 125 MHz (first rising edge at 2 ns) on its 10 fF wire. fb: a full-swing
* inverter output (as from the retiming flop) on its 4 fF wire, rising toff after ref (toff > 0:
* ref leads). Node A is held at vmid; ibias is an ideal 20 uA sink. The pump starts idle from the
* operating point (matching loop settled); one comparison per run.
.include header.sp
.include netlist.sp
.param toffps=0
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 pulse(0 {vdd} 2n 20p 20p 3.98n 8n)
vfbi fbi 0 pulse({vdd} 0 {2n+toffps*1p-15.7p} 20p 20p 3.98n 8n)
Nfb1 fb fbi vdd vdd pmos_lvt nfin=4
Nfb2 fb fbi vss vss nmos_lvt nfin=3
Cref ref 0 {10f*cfac*wl}
Cfb fb 0 {4f*cfac*wl}
Vpen pump_en 0 {vdd}
Xpfd ref fb pump_en up upb dn dnb win vdd vss pfd
Cl1 up 0 {1f*cfac*wl}
Cl2 upb 0 {1f*cfac*wl}
Cl3 dn 0 {1f*cfac*wl}
Cl4 dnb 0 {1f*cfac*wl}
Cl5 win 0 {1f*cfac*wl}
ib ibias 0 20u
vm vmid 0 {vdd/2-0.025}
vpre preset 0 0
va a 0 {vdd/2-0.025}
Xcp up upb dn dnb a vmid preset ibias vdd vss cp
.tran 1p 3.5n 0 2p
.control
foreach o OLIST
  alterparam toffps = $o
  reset
  run
  set fn = dz_{$o}.txt
  wrdata $fn v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(win) i(va)
end
.endc
.end
