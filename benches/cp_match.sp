* cp_match: charge-pump up (sink) and dn (source) currents over node A's voltage window plus the
* in-cycle swing. header.sp (corner) and netlist.sp (cp subcircuit) are put beside this deck by
* cp_match.py from $HEADER and $NETLIST.
* Per point: node A sits at va0 from t = 0 (operating point: pump idle, matching loop settled at
* va0), steps to va0 + dv at 1.9 ns (the swing the matching loop does not follow), then
* up alone 2.0-2.6 ns, dn alone 3.0-3.6 ns, both 4.0-4.6 ns. ibias is an ideal 20 uA sink (the
* bias block's tt value), so the figures are the pump's own.
.include header.sp
.include netlist.sp
.param va0=0.3 dv=0
vdd vdd 0 {vdd}
vss vss 0 0
ib ibias 0 20u
vm vmid 0 {vdd/2-0.025}
vpre preset 0 0
va a 0 pwl(0 {va0} 1.9n {va0} 1.92n {va0+dv} 6n {va0+dv})
vu up 0 pwl(0 0 2n 0 2.02n {vdd} 2.6n {vdd} 2.62n 0 4n 0 4.02n {vdd} 4.6n {vdd} 4.62n 0)
vub upb 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 2.6n 0 2.62n {vdd} 4n {vdd} 4.02n 0 4.6n 0 4.62n {vdd})
vd dn 0 pwl(0 0 3n 0 3.02n {vdd} 3.6n {vdd} 3.62n 0 4n 0 4.02n {vdd} 4.6n {vdd} 4.62n 0)
vdb dnb 0 pwl(0 {vdd} 3n {vdd} 3.02n 0 3.6n 0 3.62n {vdd} 4n {vdd} 4.02n 0 4.6n 0 4.62n {vdd})
Xcp up upb dn dnb a vmid preset ibias vdd vss cp
.tran 2p 5n 0 10p
.control
* swing extremes: matching loop settled there (dv = 0)
foreach v ELIST
  alterparam va0 = $v
  alterparam dv = 0
  reset
  run
  set fn = cpm_{$v}_0.txt
  wrdata $fn i(va) v(a)
end
* window points: settled (dv = 0) and held with the swing
foreach v VLIST
  foreach d -0.06 0 0.06
    alterparam va0 = $v
    alterparam dv = $d
    reset
    run
    set fn = cpm_{$v}_{$d}.txt
    wrdata $fn i(va) v(a)
  end
end
.endc
.end
