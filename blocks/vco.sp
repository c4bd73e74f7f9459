.subckt vco vtune b0 b1 b2 b3 b4 ringp ringn tap vdd vss
*
* ---- ring supply: PMOS header ------------------------------------------------------------
* Tuning header, slvt (lowest threshold): still conducts at the window top (Vgs = -0.20 V), so
* the curve stays monotonic over the whole window; 260 fins give the tuned share of the ring
* current, which sets each band's span and so the overlap at ss_hot.
Nhdr_t vring vtune vdd vdd pmos_slvt nfin=260
* Fixed header, gate at vss: carries the base current of the ring, so the tuning header only
* trims it (keeps |Kvco| down).
Nhdr_f vring vss vdd vdd pmos_lvt nfin=120
Cw_vring vring vss {0.15f*cfac*wl}
*
* ---- three pseudo-differential stages --------------------------------------------------
* Each path (p: ringp -> s1p -> s2p -> ringp; n alike) is an inverter chain; the latch pair of
* each stage holds its two outputs in antiphase. Main inverters: n 72 / p 88 fins (PMOS ~0.85x
* the NMOS current a fin, so ~1.2x the fins for equal edges); sized so that the devices, not
* the fixed wire loads of the CML input and tap, set the node (low phase noise, within the
* 6 mW budget). Latch inverters: 40 / 48 fins (~0.55x the main
* ones): strong enough to keep p/n in antiphase at every corner, weak enough to be overdriven.

* stage 1: ringp/ringn -> s1p/s1n
Nmp1p s1p ringp vring vring pmos_lvt nfin=88
Nmn1p s1p ringp vss vss nmos_lvt nfin=72
Nmp1n s1n ringn vring vring pmos_lvt nfin=88
Nmn1n s1n ringn vss vss nmos_lvt nfin=72
Nlp1p s1p s1n vring vring pmos_lvt nfin=48
Nln1p s1p s1n vss vss nmos_lvt nfin=40
Nlp1n s1n s1p vring vring pmos_lvt nfin=48
Nln1n s1n s1p vss vss nmos_lvt nfin=40
* stage 2: s1p/s1n -> s2p/s2n
Nmp2p s2p s1p vring vring pmos_lvt nfin=88
Nmn2p s2p s1p vss vss nmos_lvt nfin=72
Nmp2n s2n s1n vring vring pmos_lvt nfin=88
Nmn2n s2n s1n vss vss nmos_lvt nfin=72
Nlp2p s2p s2n vring vring pmos_lvt nfin=48
Nln2p s2p s2n vss vss nmos_lvt nfin=40
Nlp2n s2n s2p vring vring pmos_lvt nfin=48
Nln2n s2n s2p vss vss nmos_lvt nfin=40
* stage 3: s2p/s2n -> ringp/ringn
Nmp3p ringp s2p vring vring pmos_lvt nfin=88
Nmn3p ringp s2p vss vss nmos_lvt nfin=72
Nmp3n ringn s2n vring vring pmos_lvt nfin=88
Nmn3n ringn s2n vss vss nmos_lvt nfin=72
Nlp3p ringp ringn vring vring pmos_lvt nfin=48
Nln3p ringp ringn vss vss nmos_lvt nfin=40
Nlp3n ringn ringp vring vring pmos_lvt nfin=48
Nln3n ringn ringp vss vss nmos_lvt nfin=40
*
* ---- node capacitance: fixed part and band bank ------------------------------------------
* Fixed 81.2 fF a node: sets the fastest band (code 0) so that it still reaches 3.6 GHz at
* ss_hot without wasting range above (osc bench: fmax at every corner).
* Bank: unit 11.9 fF, binary 1/2/4/8/16 units on every node; code 31 adds 369 fF a node and
* takes the slowest band below 2.3 GHz at ff_cold (osc bench: fmin).
* The unit sets the fastest step, which against the band span sets the overlap of the worst
* pair, bands 0/1 at ss_hot (osc bench: overlap_pct).
* Switches: NMOS lvt at the ground side (full vdd gate drive), 12 fins a unit, scaled with the
* weight (12..192 fins): on-resistance x capacitance ~5 ps (estimate), small against the
* period, while the off switch keeps only a small part of the unit through its drain
* capacitance.
* Bleed: 1 M a unit (scaled down with the weight) across every bank capacitor. Without it an
* off switch leaves its bottom plate floating, and the plate charges up through the switch's
* leakage for over 100 ns after start while the ring slows (osc bench: ring_drift). The bleed
* starts the plate at its node's mean from the operating point and holds it there, with a time
* constant of about 14 ns against the 0.33 ns period, so the off capacitor still floats at the
* ring frequency. An on switch draws about 0.3 uA a unit through it.
* node s1p
Cfix_s1p s1p vss {81.2f*cfac}
Cb0_s1p s1p s1p_c0 {11.9f*cfac}
Rbl0_s1p s1p s1p_c0 {1e6*rfac}
Nsw0_s1p s1p_c0 b0 vss vss nmos_lvt nfin=12
Cw_s1p_c0 s1p_c0 vss {0.15f*cfac*wl}
Cb1_s1p s1p s1p_c1 {23.8f*cfac}
Rbl1_s1p s1p s1p_c1 {500k*rfac}
Nsw1_s1p s1p_c1 b1 vss vss nmos_lvt nfin=24
Cw_s1p_c1 s1p_c1 vss {0.15f*cfac*wl}
Cb2_s1p s1p s1p_c2 {47.6f*cfac}
Rbl2_s1p s1p s1p_c2 {250k*rfac}
Nsw2_s1p s1p_c2 b2 vss vss nmos_lvt nfin=48
Cw_s1p_c2 s1p_c2 vss {0.15f*cfac*wl}
Cb3_s1p s1p s1p_c3 {95.2f*cfac}
Rbl3_s1p s1p s1p_c3 {125k*rfac}
Nsw3_s1p s1p_c3 b3 vss vss nmos_lvt nfin=96
Cw_s1p_c3 s1p_c3 vss {0.15f*cfac*wl}
Cb4_s1p s1p s1p_c4 {190.4f*cfac}
Rbl4_s1p s1p s1p_c4 {62.5k*rfac}
Nsw4_s1p s1p_c4 b4 vss vss nmos_lvt nfin=192
Cw_s1p_c4 s1p_c4 vss {0.15f*cfac*wl}
* node s1n
Cfix_s1n s1n vss {81.2f*cfac}
Cb0_s1n s1n s1n_c0 {11.9f*cfac}
Rbl0_s1n s1n s1n_c0 {1e6*rfac}
Nsw0_s1n s1n_c0 b0 vss vss nmos_lvt nfin=12
Cw_s1n_c0 s1n_c0 vss {0.15f*cfac*wl}
Cb1_s1n s1n s1n_c1 {23.8f*cfac}
Rbl1_s1n s1n s1n_c1 {500k*rfac}
Nsw1_s1n s1n_c1 b1 vss vss nmos_lvt nfin=24
Cw_s1n_c1 s1n_c1 vss {0.15f*cfac*wl}
Cb2_s1n s1n s1n_c2 {47.6f*cfac}
Rbl2_s1n s1n s1n_c2 {250k*rfac}
Nsw2_s1n s1n_c2 b2 vss vss nmos_lvt nfin=48
Cw_s1n_c2 s1n_c2 vss {0.15f*cfac*wl}
Cb3_s1n s1n s1n_c3 {95.2f*cfac}
Rbl3_s1n s1n s1n_c3 {125k*rfac}
Nsw3_s1n s1n_c3 b3 vss vss nmos_lvt nfin=96
Cw_s1n_c3 s1n_c3 vss {0.15f*cfac*wl}
Cb4_s1n s1n s1n_c4 {190.4f*cfac}
Rbl4_s1n s1n s1n_c4 {62.5k*rfac}
Nsw4_s1n s1n_c4 b4 vss vss nmos_lvt nfin=192
Cw_s1n_c4 s1n_c4 vss {0.15f*cfac*wl}
* node s2p
Cfix_s2p s2p vss {81.2f*cfac}
Cb0_s2p s2p s2p_c0 {11.9f*cfac}
Rbl0_s2p s2p s2p_c0 {1e6*rfac}
Nsw0_s2p s2p_c0 b0 vss vss nmos_lvt nfin=12
Cw_s2p_c0 s2p_c0 vss {0.15f*cfac*wl}
Cb1_s2p s2p s2p_c1 {23.8f*cfac}
Rbl1_s2p s2p s2p_c1 {500k*rfac}
Nsw1_s2p s2p_c1 b1 vss vss nmos_lvt nfin=24
Cw_s2p_c1 s2p_c1 vss {0.15f*cfac*wl}
Cb2_s2p s2p s2p_c2 {47.6f*cfac}
Rbl2_s2p s2p s2p_c2 {250k*rfac}
Nsw2_s2p s2p_c2 b2 vss vss nmos_lvt nfin=48
Cw_s2p_c2 s2p_c2 vss {0.15f*cfac*wl}
Cb3_s2p s2p s2p_c3 {95.2f*cfac}
Rbl3_s2p s2p s2p_c3 {125k*rfac}
Nsw3_s2p s2p_c3 b3 vss vss nmos_lvt nfin=96
Cw_s2p_c3 s2p_c3 vss {0.15f*cfac*wl}
Cb4_s2p s2p s2p_c4 {190.4f*cfac}
Rbl4_s2p s2p s2p_c4 {62.5k*rfac}
Nsw4_s2p s2p_c4 b4 vss vss nmos_lvt nfin=192
Cw_s2p_c4 s2p_c4 vss {0.15f*cfac*wl}
* node s2n
Cfix_s2n s2n vss {81.2f*cfac}
Cb0_s2n s2n s2n_c0 {11.9f*cfac}
Rbl0_s2n s2n s2n_c0 {1e6*rfac}
Nsw0_s2n s2n_c0 b0 vss vss nmos_lvt nfin=12
Cw_s2n_c0 s2n_c0 vss {0.15f*cfac*wl}
Cb1_s2n s2n s2n_c1 {23.8f*cfac}
Rbl1_s2n s2n s2n_c1 {500k*rfac}
Nsw1_s2n s2n_c1 b1 vss vss nmos_lvt nfin=24
Cw_s2n_c1 s2n_c1 vss {0.15f*cfac*wl}
Cb2_s2n s2n s2n_c2 {47.6f*cfac}
Rbl2_s2n s2n s2n_c2 {250k*rfac}
Nsw2_s2n s2n_c2 b2 vss vss nmos_lvt nfin=48
Cw_s2n_c2 s2n_c2 vss {0.15f*cfac*wl}
Cb3_s2n s2n s2n_c3 {95.2f*cfac}
Rbl3_s2n s2n s2n_c3 {125k*rfac}
Nsw3_s2n s2n_c3 b3 vss vss nmos_lvt nfin=96
Cw_s2n_c3 s2n_c3 vss {0.15f*cfac*wl}
Cb4_s2n s2n s2n_c4 {190.4f*cfac}
Rbl4_s2n s2n s2n_c4 {62.5k*rfac}
Nsw4_s2n s2n_c4 b4 vss vss nmos_lvt nfin=192
Cw_s2n_c4 s2n_c4 vss {0.15f*cfac*wl}
* node ringp
Cfix_ringp ringp vss {81.2f*cfac}
Cb0_ringp ringp ringp_c0 {11.9f*cfac}
Rbl0_ringp ringp ringp_c0 {1e6*rfac}
Nsw0_ringp ringp_c0 b0 vss vss nmos_lvt nfin=12
Cw_ringp_c0 ringp_c0 vss {0.15f*cfac*wl}
Cb1_ringp ringp ringp_c1 {23.8f*cfac}
Rbl1_ringp ringp ringp_c1 {500k*rfac}
Nsw1_ringp ringp_c1 b1 vss vss nmos_lvt nfin=24
Cw_ringp_c1 ringp_c1 vss {0.15f*cfac*wl}
Cb2_ringp ringp ringp_c2 {47.6f*cfac}
Rbl2_ringp ringp ringp_c2 {250k*rfac}
Nsw2_ringp ringp_c2 b2 vss vss nmos_lvt nfin=48
Cw_ringp_c2 ringp_c2 vss {0.15f*cfac*wl}
Cb3_ringp ringp ringp_c3 {95.2f*cfac}
Rbl3_ringp ringp ringp_c3 {125k*rfac}
Nsw3_ringp ringp_c3 b3 vss vss nmos_lvt nfin=96
Cw_ringp_c3 ringp_c3 vss {0.15f*cfac*wl}
Cb4_ringp ringp ringp_c4 {190.4f*cfac}
Rbl4_ringp ringp ringp_c4 {62.5k*rfac}
Nsw4_ringp ringp_c4 b4 vss vss nmos_lvt nfin=192
Cw_ringp_c4 ringp_c4 vss {0.15f*cfac*wl}
* node ringn
Cfix_ringn ringn vss {81.2f*cfac}
Cb0_ringn ringn ringn_c0 {11.9f*cfac}
Rbl0_ringn ringn ringn_c0 {1e6*rfac}
Nsw0_ringn ringn_c0 b0 vss vss nmos_lvt nfin=12
Cw_ringn_c0 ringn_c0 vss {0.15f*cfac*wl}
Cb1_ringn ringn ringn_c1 {23.8f*cfac}
Rbl1_ringn ringn ringn_c1 {500k*rfac}
Nsw1_ringn ringn_c1 b1 vss vss nmos_lvt nfin=24
Cw_ringn_c1 ringn_c1 vss {0.15f*cfac*wl}
Cb2_ringn ringn ringn_c2 {47.6f*cfac}
Rbl2_ringn ringn ringn_c2 {250k*rfac}
Nsw2_ringn ringn_c2 b2 vss vss nmos_lvt nfin=48
Cw_ringn_c2 ringn_c2 vss {0.15f*cfac*wl}
Cb3_ringn ringn ringn_c3 {95.2f*cfac}
Rbl3_ringn ringn ringn_c3 {125k*rfac}
Nsw3_ringn ringn_c3 b3 vss vss nmos_lvt nfin=96
Cw_ringn_c3 ringn_c3 vss {0.15f*cfac*wl}
Cb4_ringn ringn ringn_c4 {190.4f*cfac}
Rbl4_ringn ringn ringn_c4 {62.5k*rfac}
Nsw4_ringn ringn_c4 b4 vss vss nmos_lvt nfin=192
Cw_ringn_c4 ringn_c4 vss {0.15f*cfac*wl}
*
* ---- tap buffer: AC-coupled self-biased inverter, then a restoring inverter ---------------
* Taken from s1p (inside the ring) so that ringp/ringn see the same load for the CML. The
* ring swings only to its header node (~0.55-0.65 V), so it is coupled through 8 fF (several
* times the inverter's input, estimate) onto an inverter biased at its own threshold by a 50 k feedback
* resistor (time constant ~0.4 ns, well below the loop's time scales, far above a period).
* Inverter 1: 3 / 3 fins (lvt), small so that its input barely loads the ring.
* Inverter 2: n 4 / p 5 fins, drives tap: the divider's TSPC clock input, the retimer clock
* and 2 fF of wire; benches/osc.py checks at every point that tap swings below 10 % and above
* 90 % of vdd at the ring frequency.
Cc_tap s1p ti {8f*cfac}
Rf_tap ti to {50k*rfac}
Nt1p to ti vdd vdd pmos_lvt nfin=3
Nt1n to ti vss vss nmos_lvt nfin=3
Nt2p tap to vdd vdd pmos_lvt nfin=5
Nt2n tap to vss vss nmos_lvt nfin=4
* dummy for the tap's input load on s1p (8 fF in series with the inverter input), on s1n
Cdm_s1n s1n vss {1.5f*cfac}
*
* ---- wire loads (interfaces: every net inside the block and every output it drives) -----
Cw_s1p s1p vss {0.15f*cfac*wl}
Cw_s1n s1n vss {0.15f*cfac*wl}
Cw_s2p s2p vss {0.15f*cfac*wl}
Cw_s2n s2n vss {0.15f*cfac*wl}
Cw_ringp ringp vss {0.15f*cfac*wl}
Cw_ringn ringn vss {0.15f*cfac*wl}
Cw_ti ti vss {0.15f*cfac*wl}
Cw_to to vss {0.15f*cfac*wl}
Cw_tap tap vss {0.15f*cfac*wl}
.ends vco
