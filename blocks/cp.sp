* cp: current-steering charge pump with a buffered dummy branch (20 devices).
* Polarity (interface contract, polarity table): up SINKS Icp from node a, dn SOURCES Icp into a.
* Icp = 3 x the reference current at ibias (20 uA at tt -> ~60 uA).
* Bias: the consumer diode at ibias sets the PMOS source gate directly; a 1:1 PMOS copy feeds an
* NMOS diode that sets the NMOS sink gate. Every current device and diode is a two-device stack
* of the same gate, the top (output-side) device at twice the width. PMOS: the top device is
* lvt on an rvt bottom device (self-cascode: the top needs less gate drive, so it holds the
* middle node far enough from the gate to keep the bottom device saturated; the source's output
* conductance drops several times). NMOS: both lvt. The PMOS top devices have their body on
* their own source (own n-well): with the body on vdd the operating point of the benches met
* singular-matrix warnings at the top device's internal drain node (gmin stepping), which the
* benches count as a failed run.
* cp_match at tt: up/dn mismatch <= 2.6 % over node A 0.25..0.45 V, 7 % at the window edges
* (0.15 and 0.50 V), 22 % at the swing extremes (0.09, 0.56 V): the pump alone does not meet
* 3 % over the whole window.
* No replica loop: the match rests on the mirror ratios and these output conductances.
* Dummy: while a switch pair steers away from a, its current flows into node d, which a 5-device
* OTA in unity-gain connection holds at node a's voltage, so the sources' drains do not jump
* when the pump steers.
* preset=1 closes an NMOS switch from a to vmid.
.subckt cp up upb dn dnb a vmid preset ibias vdd vss
* --- reference
Npdi ibias ibias pdm pdm pmos_lvt nfin=40    $ consumer diode, self-cascode like the source: lvt top at 2x width, 20 uA
Npdi2 pdm ibias vdd vdd pmos_rvt nfin=20     $ rvt bottom at 1 uA/fin
Npcp nbd ibias pcm pcm pmos_lvt nfin=40      $ 1:1 copy of ibias into the NMOS diode (same stack)
Npcp2 pcm ibias vdd vdd pmos_rvt nfin=20
Nndi nbd nbd nbdm vss nmos_lvt nfin=32       $ NMOS diode, same stack as the sink: top at 2x width
Nndi2 nbdm nbd vss vss nmos_lvt nfin=16      $ lvt bottom at 1.25 uA/fin: the sink stays saturated down to ~0.15 V
* --- main pump
Nps sp ibias spm spm pmos_lvt nfin=121       $ PMOS source top (lvt on rvt, 2x width: holds spm away from the gate, so the bottom device stays saturated)
Nps2 spm ibias vdd vdd pmos_rvt nfin=61       $ source bottom, ~3x the diode; 61 not 60: +1.7 % centres the tt up/dn match at vmid
Nswpa a dnb sp vdd pmos_lvt nfin=12          $ dn steers the source into a; 12 fins: on-drop ~15 mV
Nswpd d dn sp vdd pmos_lvt nfin=12           $ otherwise into the dummy node (same size, same drop)
Nns sn nbd snm vss nmos_lvt nfin=96          $ NMOS sink top (lvt, 2x width: lower overdrive, keeps the bottom device nearer saturation)
Nns2 snm nbd vss vss nmos_lvt nfin=48        $ sink bottom, 3x the diode: 60 uA
Nswna a up sn vss nmos_lvt nfin=12           $ up steers the sink onto a; 12 fins: on-drop ~15 mV
Nswnd d upb sn vss nmos_lvt nfin=12          $ otherwise onto the dummy node
* --- dummy buffer: 5-device OTA, in+ = a, output d fed back to in-
Nbn1 b1 a bnt vss nmos_slvt nfin=2           $ input pair, slvt: keeps the tail saturated with a down to ~0.2 V
Nbn2 d d bnt vss nmos_slvt nfin=2
Nbnt bnt nbd vss vss nmos_lvt nfin=8         $ tail ~20 uA (single device on the stacked diode's gate: ~2x its density)
Nbl1 b1 b1 vdd vdd pmos_lvt nfin=2           $ PMOS mirror load
Nbl2 d b1 vdd vdd pmos_lvt nfin=2
Cd d vss {1p*cfac}                           $ holds d through a one-sided pulse (60 uA x 50 ps / 1 pF = 3 mV)
* --- preset switch
Nsw a preset vmid vss nmos_slvt nfin=12      $ ~1 kOhm to vmid: a 20 pF filter settles from a rail in ~0.4 us
* --- wire load on every net the block drives
Cw_a a vss {0.15f*cfac*wl}
Cw_pdm pdm vss {0.15f*cfac*wl}
Cw_pcm pcm vss {0.15f*cfac*wl}
Cw_nbd nbd vss {0.15f*cfac*wl}
Cw_nbdm nbdm vss {0.15f*cfac*wl}
Cw_sp sp vss {0.15f*cfac*wl}
Cw_spm spm vss {0.15f*cfac*wl}
Cw_sn sn vss {0.15f*cfac*wl}
Cw_snm snm vss {0.15f*cfac*wl}
Cw_d d vss {0.15f*cfac*wl}
Cw_b1 b1 vss {0.15f*cfac*wl}
Cw_bnt bnt vss {0.15f*cfac*wl}
.ends cp
