* pfd: tri-state phase-frequency detector, NOR reset (32 devices).
* Each side is a resettable edge-triggered cell with D = 1:
*   x = 1 after its clock has been low (precharged through the clock PMOS), x = 0 while rst = 1,
*       and x stays 0 until the clock goes low again (edge triggering);
*   y = NAND(clk, x) with a keeper: falls on the clock's rising edge if x = 1 and then STAYS
*       low, whatever the clock does, until reset clears x (an NMOS gated by the cell's own
*       output holds y low, and the clock's PMOS pull-up is cut by a series PMOS gated by the
*       same output). The divider's fb is a pulse about one ring period wide, so a cell whose
*       state lasted only while its clock was high lost the fb edge 0.3 ns after it came and
*       read the following reference edge as "ring slow" (doc/failures.md, "PFD forgot fb").
* The precharge of x goes through a series PMOS gated by rst, so a clock that is already low
* again cannot fight the clear device while rst is high.
* Outputs, chosen for the current-steering pump (the d-side switch of each pair leads its
* a-side switch by one stage on both pairs, so both pairs switch alike and the charge each
* comparison leaves on node a is nearly balanced; zero-charge offset in pfd_deadzone):
*   ref side: upb = y (the cell node itself), up = NOT upb;
*   fb side:  dn = NOT y, dnb = NOT dn.
* Reset: rst = up AND dn = NOR(upb, yd), straight onto the two clear devices: no delay chain.
* The reset delay comes from the NOR's two series PMOS (one fin each, rvt), the one-fin rvt
* clear devices and 0.45 fF on rst. rvt because at 0.7 V its delay rises less from ff_cold to
* ss_hot than slvt or lvt (its threshold rises in the cold): run-folder sweeps gave a
* ss_hot/ff_cold pulse ratio of ~1.95 with rvt here against ~2.2 with slvt/lvt; the 0.45 fF
* (which scales with cfac) brings it back to ~2.1.
* win = up OR dn = NAND(upb, yd): high from the first edge of a cycle until reset.
* Polarity (interface contract): up = ref leads; dn = fb leads.
.subckt pfd ref fb up upb dn dnb win vdd vss
* --- ref side
Nxu2 xu ref xup vdd pmos_slvt nfin=1        $ precharges x only while ref is low (the edge-trigger memory); minimum size
Nxu1 xup rst vdd vdd pmos_slvt nfin=1       $ cuts the precharge while rst is high (no fight with the clear device)
Nxu3 xu rst vss vss nmos_rvt nfin=1          $ clears x on reset: one fin rvt, part of the reset delay
Nyu1 upb ref yup vdd pmos_slvt nfin=1       $ NAND(ref, x) pull-up through the clock ...
Nyk1 yup up vdd vdd pmos_slvt nfin=1        $ ... cut while up = 1: a falling ref cannot end the pulse
Nyu2 upb xu vdd vdd pmos_slvt nfin=2         $ ends the pulse (upb rises on reset); 2 fins: upb carries the pump's 12-fin switch gate
Nyu3 upb ref yum vss nmos_slvt nfin=3        $ series pull-down, 3 fins: upb falls fast on the ref edge into its pump switch gate
Nyu4 yum xu vss vss nmos_slvt nfin=3
Nyk2 upb up yum vss nmos_slvt nfin=1         $ keeper: holds upb low through x until reset clears x
Nvu1 up upb vdd vdd pmos_slvt nfin=3         $ up = NOT upb: drives the pump's 12-fin a-side NMOS switch
Nvu2 up upb vss vss nmos_slvt nfin=1         $ 1 fin: up falls a little later, so up and dn pulses are alike at ff_cold
* --- fb side (same cell)
Nxd2 xd fb xdp vdd pmos_slvt nfin=1
Nxd1 xdp rst vdd vdd pmos_slvt nfin=1
Nxd3 xd rst vss vss nmos_rvt nfin=1
Nyd1 yd fb ydp vdd pmos_slvt nfin=1
Nyk3 ydp dn vdd vdd pmos_slvt nfin=1          $ as on the ref side: fb is a ~1-period pulse
Nyd2 yd xd vdd vdd pmos_slvt nfin=1          $ 1 fin: yd carries only the dn inverter, so up and dn end together
Nyd3 yd fb ydm vss nmos_slvt nfin=3          $ same as the ref side, so the reset and win see both edges alike
Nyd4 ydm xd vss vss nmos_slvt nfin=3
Nyk4 yd dn ydm vss nmos_slvt nfin=1           $ keeper: holds yd low until reset
Nod1 dn yd vdd vdd pmos_slvt nfin=3          $ dn = NOT yd: drives the pump's 12-fin d-side PMOS switch and dnb
Nod2 dn yd vss vss nmos_slvt nfin=2
Ntd1 dnb dn vdd vdd pmos_slvt nfin=3         $ dnb = NOT dn: one stage after dn (a-side PMOS switch)
Ntd2 dnb dn vss vss nmos_slvt nfin=2
* --- reset: rst = up AND dn = NOR(upb, yd)
Nr1 rm upb vdd vdd pmos_rvt nfin=1           $ series pull-up, one fin rvt: its slow rise is most of the reset delay
Nr2 rst yd rm vdd pmos_rvt nfin=1
Nr3 rst upb vss vss nmos_slvt nfin=1         $ parallel pull-downs: rst falls as soon as either side is set again
Nr4 rst yd vss vss nmos_slvt nfin=1
Cd_rst rst vss {0.45f*cfac}                 $ sets the reset delay with the devices above: >= 40 ps at ff_cold (pfd_deadzone)
* --- win = up OR dn = NAND(upb, yd)
Nw1 win upb vdd vdd pmos_slvt nfin=1         $ minimum size: drives the CDAC's win input (1 fF line)
Nw2 win yd vdd vdd pmos_slvt nfin=1
Nw3 win upb wm vss nmos_slvt nfin=1
Nw4 wm yd vss vss nmos_slvt nfin=1
* --- wire load
Cw_xu xu vss {0.15f*cfac*wl}
Cw_yum yum vss {0.15f*cfac*wl}
Cw_up up vss {0.15f*cfac*wl}
Cw_upb upb vss {0.15f*cfac*wl}
Cw_xd xd vss {0.15f*cfac*wl}
Cw_yd yd vss {0.15f*cfac*wl}
Cw_ydm ydm vss {0.15f*cfac*wl}
Cw_dn dn vss {0.15f*cfac*wl}
Cw_dnb dnb vss {0.15f*cfac*wl}
Cw_rm rm vss {0.15f*cfac*wl}
Cw_rst rst vss {0.15f*cfac*wl}
Cw_win win vss {0.15f*cfac*wl}
Cw_wm wm vss {0.15f*cfac*wl}
Cw_xup xup vss {0.15f*cfac*wl}
Cw_xdp xdp vss {0.15f*cfac*wl}
Cw_yup yup vss {0.15f*cfac*wl}
Cw_ydp ydp vss {0.15f*cfac*wl}
.ends pfd
