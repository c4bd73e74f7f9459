v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabspread loop} -1700 -440 0 0 0.8 0.8 {}
T {Every block symbol is spice_primitive. Its subcircuit comes from blocks/ (or benches/standins/) where the netlist is used.} -1700 -380 0 0 0.35 0.35 {}
T {Cw is a stated wire load, Cg the serializer's gate load.} -1700 -350 0 0 0.35 0.35 {}
T {To open it, put xschem's own library and this folder on XSCHEM_LIBRARY_PATH, as Makefile.xschem does.} -1700 -320 0 0 0.35 0.35 {}
T {logic bits} -1520 1020 0 0 0.4 0.4 {}
N -1560 -40 -1480 -40 {lab=ref}
N -1480 -40 -1300 -40 {lab=ref}
N -1300 -40 -1200 -40 {lab=ref}
N -1300 -40 -1300 290 {lab=ref}
N -1350 290 -1300 290 {lab=ref}
N -1660 290 -1550 290 {lab=early}
N -1700 290 -1660 290 {lab=early}
N -1000 -40 -800 -40 {lab=up}
N -1000 -20 -800 -20 {lab=upb}
N -1000 0 -800 0 {lab=dn}
N -1000 20 -800 20 {lab=dnb}
N -1000 40 -940 40 {lab=win}
N -940 40 -940 260 {lab=win}
N -940 260 -900 260 {lab=win}
N -900 260 -800 260 {lab=win}
N -600 -40 -540 -40 {lab=a}
N -540 -40 -420 -40 {lab=a}
N -420 -40 -350 -40 {lab=a}
N -540 -40 -540 260 {lab=a}
N -600 260 -540 260 {lab=a}
N -600 280 -520 280 {lab=samp}
N -520 280 -480 280 {lab=samp}
N -480 -20 -480 280 {lab=samp}
N -480 -20 -350 -20 {lab=samp}
N -150 -40 -50 -40 {lab=vtune}
N -50 -40 100 -40 {lab=vtune}
N 300 -40 600 -40 {lab=ringp}
N 300 -20 600 -20 {lab=ringn}
N 800 -40 840 -40 {lab=outp}
N 840 -160 840 -40 {lab=outp}
N 840 -160 900 -160 {lab=outp}
N 900 -160 1020 -160 {lab=outp}
N 1020 -160 1100 -160 {lab=outp}
N 800 -20 900 -20 {lab=outn}
N 900 -20 1020 -20 {lab=outn}
N 1020 -20 1100 -20 {lab=outn}
N 300 0 340 0 {lab=tap}
N 340 0 340 120 {lab=tap}
N 340 120 340 210 {lab=tap}
N 340 210 460 210 {lab=tap}
N 340 120 380 120 {lab=tap}
N 380 120 780 120 {lab=tap}
N 780 120 780 230 {lab=tap}
N 780 230 820 230 {lab=tap}
N 660 210 820 210 {lab=mo1}
N 660 230 700 230 {lab=o1}
N 700 230 700 410 {lab=o1}
N 660 410 700 410 {lab=o1}
N 400 410 460 410 {lab=mo2}
N 400 230 400 410 {lab=mo2}
N 400 230 460 230 {lab=mo2}
N 420 430 460 430 {lab=o2}
N 420 430 420 610 {lab=o2}
N 420 610 460 610 {lab=o2}
N 660 610 720 610 {lab=mo3}
N 720 430 720 610 {lab=mo3}
N 660 430 720 430 {lab=mo3}
N 660 630 700 630 {lab=o3}
N 700 630 700 810 {lab=o3}
N 660 810 700 810 {lab=o3}
N 400 810 460 810 {lab=mo4}
N 400 630 400 810 {lab=mo4}
N 400 630 460 630 {lab=mo4}
N 1020 210 1060 210 {lab=fb}
N 1060 210 1100 210 {lab=fb}
N 1060 210 1060 980 {lab=fb}
N 1020 250 1080 250 {lab=cap}
N 1080 250 1100 250 {lab=cap}
N 900 980 1060 980 {lab=fb}
N -1260 980 900 980 {lab=fb}
N -1260 310 -1260 980 {lab=fb}
N -1350 310 -1260 310 {lab=fb}
N -1260 -20 -1260 310 {lab=fb}
N -1260 -20 -1200 -20 {lab=fb}
N -600 740 -60 740 {lab=iref_cp}
N -600 760 -180 760 {lab=iref_dac}
N -600 780 -300 780 {lab=vbn}
N -600 800 -420 800 {lab=vpre}
N -600 820 -540 820 {lab=vcm}
N -1500 1080 -1460 1080 {lab=en}
N -1500 1320 -1460 1320 {lab=pump_en}
N -1300 1080 -1260 1080 {lab=preset}
N -1300 1320 -1260 1320 {lab=preset_sel}
N -1100 1080 -1060 1080 {lab=rst}
N -900 1080 -860 1080 {lab=sel}
N -700 1080 -660 1080 {lab=b0}
N -500 1080 -460 1080 {lab=b1}
N -300 1080 -260 1080 {lab=b2}
N -100 1080 -60 1080 {lab=b3}
N 100 1080 140 1080 {lab=b4}
N -1500 1200 -1460 1200 {lab=p0}
N -1300 1200 -1260 1200 {lab=p1}
N -1100 1200 -1060 1200 {lab=p2}
N -900 1200 -860 1200 {lab=p3}
N -700 1200 -660 1200 {lab=d0}
N -500 1200 -460 1200 {lab=d1}
N -300 1200 -260 1200 {lab=d2}
N -100 1200 -60 1200 {lab=d3}
N 100 1200 140 1200 {lab=d4}
N 300 1200 340 1200 {lab=d5}
N -700 1320 -660 1320 {lab=g0}
N -500 1320 -460 1320 {lab=g1}
N -300 1320 -260 1320 {lab=g2}
N -100 1320 -60 1320 {lab=g3}
N 100 1320 140 1320 {lab=g4}
N 300 1320 340 1320 {lab=g5}
C {devices/ipin.sym} -1560 -40 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -1500 1080 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -1500 1320 0 0 {name=p33 lab=pump_en}
C {devices/ipin.sym} -1300 1080 0 0 {name=p3 lab=preset}
C {devices/ipin.sym} -1300 1320 0 0 {name=p34 lab=preset_sel}
C {devices/ipin.sym} -1100 1080 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -900 1080 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -700 1080 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -500 1080 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -300 1080 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -100 1080 0 0 {name=p9 lab=b3}
C {devices/ipin.sym} 100 1080 0 0 {name=p10 lab=b4}
C {devices/ipin.sym} -1500 1200 0 0 {name=p11 lab=p0}
C {devices/ipin.sym} -1300 1200 0 0 {name=p12 lab=p1}
C {devices/ipin.sym} -1100 1200 0 0 {name=p13 lab=p2}
C {devices/ipin.sym} -900 1200 0 0 {name=p14 lab=p3}
C {devices/ipin.sym} -700 1200 0 0 {name=p15 lab=d0}
C {devices/ipin.sym} -500 1200 0 0 {name=p16 lab=d1}
C {devices/ipin.sym} -300 1200 0 0 {name=p17 lab=d2}
C {devices/ipin.sym} -100 1200 0 0 {name=p18 lab=d3}
C {devices/ipin.sym} 100 1200 0 0 {name=p19 lab=d4}
C {devices/ipin.sym} 300 1200 0 0 {name=p20 lab=d5}
C {devices/ipin.sym} -700 1320 0 0 {name=p21 lab=g0}
C {devices/ipin.sym} -500 1320 0 0 {name=p22 lab=g1}
C {devices/ipin.sym} -300 1320 0 0 {name=p23 lab=g2}
C {devices/ipin.sym} -100 1320 0 0 {name=p24 lab=g3}
C {devices/ipin.sym} 100 1320 0 0 {name=p25 lab=g4}
C {devices/ipin.sym} 300 1320 0 0 {name=p26 lab=g5}
C {devices/opin.sym} 1100 210 0 0 {name=p27 lab=fb}
C {devices/opin.sym} -1700 290 0 1 {name=p28 lab=early}
C {devices/opin.sym} 1100 250 0 0 {name=p34 lab=cap}
C {devices/opin.sym} 1100 -160 0 0 {name=p29 lab=outp}
C {devices/opin.sym} 1100 -20 0 0 {name=p30 lab=outn}
C {devices/iopin.sym} -1700 -240 0 0 {name=p31 lab=vdd}
C {devices/iopin.sym} -1700 -200 0 0 {name=p32 lab=vss}
C {pfd.sym} -1100 0 0 0 {name=xpfd}
C {devices/lab_pin.sym} -1100 -80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1100 80 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1200 20 0 0 {name=l154 sig_type=std_logic lab=pump_en}
C {bbpd.sym} -1450 300 0 1 {name=xbb}
C {devices/lab_pin.sym} -1450 250 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1450 350 0 1 {name=l4 sig_type=std_logic lab=vss}
C {cp.sym} -700 20 0 0 {name=xcp}
C {devices/lab_pin.sym} -800 40 0 0 {name=l5 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -800 60 0 0 {name=l6 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} -800 80 0 0 {name=l7 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} -700 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {cdac.sym} -700 400 0 0 {name=xdac}
C {devices/lab_pin.sym} -800 280 0 0 {name=l10 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -800 300 0 0 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -800 320 0 0 {name=l12 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -800 340 0 0 {name=l13 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -800 360 0 0 {name=l14 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} -800 380 0 0 {name=l15 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -800 400 0 0 {name=l16 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -800 420 0 0 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -800 440 0 0 {name=l18 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -800 460 0 0 {name=l19 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -800 480 0 0 {name=l20 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} -800 500 0 0 {name=l21 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} -800 520 0 0 {name=l22 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} -800 540 0 0 {name=l23 sig_type=std_logic lab=iref_dac}
C {devices/lab_pin.sym} -700 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 580 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lf.sym} -250 -30 0 0 {name=xlf}
C {devices/lab_pin.sym} -250 -80 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 20 0 1 {name=l27 sig_type=std_logic lab=vss}
C {vco.sym} 200 10 0 0 {name=xvco}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l28 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 100 0 0 0 {name=l29 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 100 20 0 0 {name=l30 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 100 40 0 0 {name=l31 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 100 60 0 0 {name=l32 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {cml.sym} 700 -10 0 0 {name=xcml}
C {devices/lab_pin.sym} 600 0 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 600 20 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 60 0 1 {name=l38 sig_type=std_logic lab=vss}
C {div23_tspc.sym} 560 240 0 0 {name=xd1}
C {devices/lab_pin.sym} 460 250 0 0 {name=l39 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 460 270 0 0 {name=l40 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 560 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 310 0 1 {name=l42 sig_type=std_logic lab=vss}
C {div23.sym} 560 440 0 1 {name=xd2}
C {devices/lab_pin.sym} 660 450 0 1 {name=l43 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 660 470 0 1 {name=l44 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 560 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 510 0 1 {name=l46 sig_type=std_logic lab=vss}
C {div23.sym} 560 640 0 0 {name=xd3}
C {devices/lab_pin.sym} 460 650 0 0 {name=l47 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 460 670 0 0 {name=l48 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 560 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 710 0 1 {name=l50 sig_type=std_logic lab=vss}
C {div23.sym} 560 840 0 1 {name=xd4}
C {devices/lab_pin.sym} 660 830 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 850 0 1 {name=l52 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 660 870 0 1 {name=l53 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 460 830 0 0 {name=l54 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 560 770 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 910 0 1 {name=l56 sig_type=std_logic lab=vss}
C {retime.sym} 920 230 0 0 {name=xrt}
C {devices/lab_pin.sym} 820 250 0 0 {name=l57 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 920 170 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 290 0 1 {name=l59 sig_type=std_logic lab=vss}
C {bias.sym} -700 780 0 0 {name=xbias}
C {devices/lab_pin.sym} -800 740 0 0 {name=l60 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -800 760 0 0 {name=l156 sig_type=std_logic lab=preset_sel}
C {devices/lab_pin.sym} -60 740 0 1 {name=l61 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} -180 760 0 1 {name=l62 sig_type=std_logic lab=iref_dac}
C {devices/lab_pin.sym} -300 780 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -420 800 0 1 {name=l64 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -540 820 0 1 {name=l65 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -700 700 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 860 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -800 -40 0 0 {name=l136 sig_type=std_logic lab=up}
C {devices/lab_wire.sym} -800 -20 0 0 {name=l137 sig_type=std_logic lab=upb}
C {devices/lab_wire.sym} -800 0 0 0 {name=l138 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} -800 20 0 0 {name=l139 sig_type=std_logic lab=dnb}
C {devices/lab_wire.sym} -800 260 0 0 {name=l140 sig_type=std_logic lab=win}
C {devices/lab_wire.sym} -350 -40 0 0 {name=l141 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} -350 -20 0 0 {name=l142 sig_type=std_logic lab=samp}
C {devices/lab_wire.sym} 100 -40 0 0 {name=l143 sig_type=std_logic lab=vtune}
C {devices/lab_wire.sym} 600 -40 0 0 {name=l144 sig_type=std_logic lab=ringp}
C {devices/lab_wire.sym} 600 -20 0 0 {name=l145 sig_type=std_logic lab=ringn}
C {devices/lab_wire.sym} 460 210 0 0 {name=l146 sig_type=std_logic lab=tap}
C {devices/lab_wire.sym} 660 210 0 1 {name=l147 sig_type=std_logic lab=mo1}
C {devices/lab_wire.sym} 660 230 0 1 {name=l148 sig_type=std_logic lab=o1}
C {devices/lab_wire.sym} 460 410 0 0 {name=l149 sig_type=std_logic lab=mo2}
C {devices/lab_wire.sym} 460 430 0 0 {name=l150 sig_type=std_logic lab=o2}
C {devices/lab_wire.sym} 660 610 0 1 {name=l151 sig_type=std_logic lab=mo3}
C {devices/lab_wire.sym} 660 630 0 1 {name=l152 sig_type=std_logic lab=o3}
C {devices/lab_wire.sym} 460 810 0 0 {name=l153 sig_type=std_logic lab=mo4}
C {devices/capa.sym} -1480 -10 0 0 {name=Cw_ref m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -1480 20 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1660 320 0 0 {name=Cw_early m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1660 350 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 280 0 0 {name=Cw_cap m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} 1080 310 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} -900 290 0 1 {name=Cw_win m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} -900 320 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} -420 -70 2 0 {name=Cw_a m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -420 -100 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} -520 310 0 1 {name=Cw_samp m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} -520 340 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} -50 -10 0 0 {name=Cw_vtune m=1 value="\{6f*cfac*wl\}"}
C {devices/lab_pin.sym} -50 20 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 150 0 0 {name=Cw_tap m=1 value="\{2f*cfac*wl\}"}
C {devices/lab_pin.sym} 380 180 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 -130 0 0 {name=Cg_outp m=1 value="\{5f*cfac\}"}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1020 -130 0 0 {name=Cw_outp m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 10 0 0 {name=Cg_outn m=1 value="\{5f*cfac\}"}
C {devices/lab_pin.sym} 900 40 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1020 10 0 0 {name=Cw_outn m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 1010 0 0 {name=Cw_fb m=1 value="\{4f*cfac*wl\}"}
C {devices/lab_pin.sym} 900 1040 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} -60 770 0 0 {name=Cw_iref_cp m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -60 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} -180 790 0 0 {name=Cw_iref_dac m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -180 820 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} -300 810 0 0 {name=Cw_vbn m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -300 840 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} -420 830 0 0 {name=Cw_vpre m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -420 860 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} -540 850 0 0 {name=Cw_vcm m=1 value="\{10f*cfac*wl\}"}
C {devices/lab_pin.sym} -540 880 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1060 -210 0 0 {name=Cw_up m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} -1060 -240 0 1 {name=l85 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -1060 -180 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} -930 -210 0 0 {name=Cw_upb m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} -930 -240 0 1 {name=l87 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -930 -180 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} -800 -210 0 0 {name=Cw_dn m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} -800 -240 0 1 {name=l89 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -800 -180 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} -670 -210 0 0 {name=Cw_dnb m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} -670 -240 0 1 {name=l91 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} -670 -180 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 -210 0 0 {name=Cw_ringp m=1 value="\{2f*cfac*wl\}"}
C {devices/lab_pin.sym} 360 -240 0 1 {name=l93 sig_type=std_logic lab=ringp}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 490 -210 0 0 {name=Cw_ringn m=1 value="\{2f*cfac*wl\}"}
C {devices/lab_pin.sym} 490 -240 0 1 {name=l95 sig_type=std_logic lab=ringn}
C {devices/lab_pin.sym} 490 -180 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 390 0 0 {name=Cw_o1 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 820 360 0 1 {name=l97 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 420 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 530 0 0 {name=Cw_o2 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 820 500 0 1 {name=l99 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 820 560 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 670 0 0 {name=Cw_o3 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 820 640 0 1 {name=l101 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 820 700 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 810 0 0 {name=Cw_mo1 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 820 780 0 1 {name=l103 sig_type=std_logic lab=mo1}
C {devices/lab_pin.sym} 820 840 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 390 0 0 {name=Cw_mo2 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 950 360 0 1 {name=l105 sig_type=std_logic lab=mo2}
C {devices/lab_pin.sym} 950 420 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 530 0 0 {name=Cw_mo3 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 950 500 0 1 {name=l107 sig_type=std_logic lab=mo3}
C {devices/lab_pin.sym} 950 560 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 670 0 0 {name=Cw_mo4 m=1 value="\{1f*cfac*wl\}"}
C {devices/lab_pin.sym} 950 640 0 1 {name=l109 sig_type=std_logic lab=mo4}
C {devices/lab_pin.sym} 950 700 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1460 1110 0 0 {name=Cw_en m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1460 1140 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1460 1350 0 0 {name=Cw_pump_en m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1460 1380 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1260 1110 0 0 {name=Cw_preset m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1260 1140 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1260 1350 0 0 {name=Cw_preset_sel m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1260 1380 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1060 1110 0 0 {name=Cw_rst m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1060 1140 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} -860 1110 0 0 {name=Cw_sel m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -860 1140 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} -660 1110 0 0 {name=Cw_b0 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -660 1140 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} -460 1110 0 0 {name=Cw_b1 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -460 1140 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} -260 1110 0 0 {name=Cw_b2 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -260 1140 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} -60 1110 0 0 {name=Cw_b3 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -60 1140 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 1110 0 0 {name=Cw_b4 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} 140 1140 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1460 1230 0 0 {name=Cw_p0 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1460 1260 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1260 1230 0 0 {name=Cw_p1 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1260 1260 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1060 1230 0 0 {name=Cw_p2 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -1060 1260 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} -860 1230 0 0 {name=Cw_p3 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -860 1260 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} -660 1230 0 0 {name=Cw_d0 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -660 1260 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} -460 1230 0 0 {name=Cw_d1 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -460 1260 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} -260 1230 0 0 {name=Cw_d2 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -260 1260 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} -60 1230 0 0 {name=Cw_d3 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -60 1260 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 1230 0 0 {name=Cw_d4 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} 140 1260 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 1230 0 0 {name=Cw_d5 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} 340 1260 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} -660 1350 0 0 {name=Cw_g0 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -660 1380 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} -460 1350 0 0 {name=Cw_g1 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -460 1380 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/capa.sym} -260 1350 0 0 {name=Cw_g2 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -260 1380 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} -60 1350 0 0 {name=Cw_g3 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} -60 1380 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 1350 0 0 {name=Cw_g4 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} 140 1380 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 1350 0 0 {name=Cw_g5 m=1 value="\{20f*cfac*wl\}"}
C {devices/lab_pin.sym} 340 1380 0 1 {name=l135 sig_type=std_logic lab=vss}
