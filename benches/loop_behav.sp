* sabspread behavioural loop at tt: the loop netlist drawn in xschem (build/netlist/sabspread.spice,
* made by `make netlist`) closed with the behavioural stand-ins of benches/standins instead of
* the transistor blocks. Ratio 24 (p = 8), band 15, CDAC at mid-scale (d = 32, g = 16),
* retime on the rising tap edge (sel = 0). It shows the wiring and the polarity of the loop.
* Run: python3 benches/loop_behav.py (all cases, figures from the waveform), or
*      ngspice -b benches/loop_behav.sp (the preset case alone; writes loop_behav.txt in the cwd).
* Includes are relative to this file. The runner replaces the lines marked @case.

* corner header (tt); the stand-ins need no device models
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wl=1

* behavioural stand-ins, same names and ports as blocks/*.sp
.include standins/bias.sp
.include standins/pfd.sp
.include standins/bbpd.sp
.include standins/cp.sp
.include standins/cdac.sp
.include standins/lf.sp
.include standins/vco.sp
.include standins/div23_tspc.sp
.include standins/div23.sp
.include standins/retime.sp
.include standins/cml.sp
* the loop as drawn in xschem
.include ../build/netlist/sabspread.spice

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0
* reference: 125 MHz, 20 ps edges. The divider is released at 20 ns and its first fb edge
* comes ~5 ns later, so the reference starts at 25 ns: the first PFD cycle compares a ref and
* an fb edge of the same cycle (as after the sequencer's release on a ref edge).
Vref ref 0 PULSE(0 {vdd} 25n 20p 20p 3.98n 8n)
Ven en 0 {vdd}
Vrst rst 0 PWL(0 {vdd} 20n {vdd} 20.02n 0)
* preset: node A and vtune held at vmid until 30 ns (after the first PFD cycle)
* @case-preset
Vpreset preset 0 PWL(0 {vdd} 30n {vdd} 30.02n 0)
Vpreset_sel preset_sel 0 0
Vsel sel 0 0
* band 15 (b4..b0 = 01111)
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 0
* p = 8: N = 16 + 8 = 24
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 {vdd}
* d = 32 (zero charge)
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
* g = 16
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0

xloop ref en pump_en preset preset_sel rst sel b0 b1 b2 b3 b4 p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5
+ fb early cap outp outn vdd vss sabspread

* initial state of the loop filter (pull-in cases; none in the preset case)
* @case-ic

.options method=trap
.save v(outp) v(outn) v(xloop.vtune) v(xloop.xvco.fg) v(fb) v(xloop.up) v(xloop.dn)
.control
set wr_singlescale
set wr_vecnames
* @case-tran
tran 1p 1.5u 0 2p
* @case-wrdata
wrdata loop_behav.txt v(outp) v(outn) v(xloop.vtune) v(xloop.xvco.fg) v(fb) v(xloop.up)
+ v(xloop.dn)
quit
.endc
.end
