.subckt pfd ref fb en up upb dn dnb win vdd vss
* --- ref side
Nxu2 xu ref xup vdd pmos_slvt nfin=1        $ precharges x only while ref is low (the edge-trigger memory); minimum size
Nxu1 xup rst vdd vdd pmos_slvt nfin=1       $ cuts the precharge while rst is high (no fight with the clear device)
Nxu3 xu rst vss vss nmos_slvt nfin=1         $ clears x on reset
* x keeper: after reset x would float low while ref is still high, and at ff_hot the off
* precharge devices leak it up until upb falls with no edge. The keeper's source is refb, not a
* stack gated by ref: the stack's middle node floated in the operating point (ff_cold).
Nxu5 xub xu vdd vdd pmos_slvt nfin=1
Nxu6 xub xu vss vss nmos_slvt nfin=1
Nxu7 refb ref vdd vdd pmos_slvt nfin=1
Nxu8 refb ref vss vss nmos_slvt nfin=1
Nxu9 xu xub refb vss nmos_rvt nfin=1         $ holds x low while ref is high; off while x is high, so the ref edge meets no fight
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
Nxd3 xd rst vss vss nmos_slvt nfin=1
Nxd5 xdb xd vdd vdd pmos_slvt nfin=1
Nxd6 xdb xd vss vss nmos_slvt nfin=1
Nxd7 fbb fb vdd vdd pmos_slvt nfin=1
Nxd8 fbb fb vss vss nmos_slvt nfin=1
Nxd9 xd xdb fbb vss nmos_rvt nfin=1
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
* --- reset: C-element on up and dn, forced high while en is low
* rst rises when both cells are set and falls only when both have cleared: under threshold
* mismatch a reset that ended with the first cell to clear left the slower one set for a cycle.
Nr1 rm upb vdd vdd pmos_rvt nfin=2           $ series pull-up, rvt 2 + 1 fins: with the clear devices sets the pulse (pfd_deadzone)
Nr2 rst yd rm vdd pmos_rvt nfin=1
Nr3 rst upb rs vss nmos_slvt nfin=1          $ series pull-down: both cells cleared
Nr4 rs yd rn vss nmos_slvt nfin=1
Nr5 rst rstb rk vss nmos_slvt nfin=1         $ keeper: holds rst low while only one cell is set (up to a cycle)
Nr6 rk upb rn vss nmos_slvt nfin=1
Nr7 rk yd rn vss nmos_slvt nfin=1
Nr8 rn en vss vss nmos_slvt nfin=2           $ pump hold: en low cuts every pull-down ...
Nr9 rst en vdd vdd pmos_slvt nfin=1          $ ... and holds both cells in reset, so no pulse reaches pump or CDAC
Nr10 rstb rst vdd vdd pmos_slvt nfin=1
Nr11 rstb rst vss vss nmos_slvt nfin=1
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
Cw_xub xub vss {0.15f*cfac*wl}
Cw_refb refb vss {0.15f*cfac*wl}
Cw_fbb fbb vss {0.15f*cfac*wl}
Cw_xdb xdb vss {0.15f*cfac*wl}
Cw_rs rs vss {0.15f*cfac*wl}
Cw_rk rk vss {0.15f*cfac*wl}
Cw_rn rn vss {0.15f*cfac*wl}
Cw_rstb rstb vss {0.15f*cfac*wl}
.ends pfd
