.subckt cp up upb dn dnb a vpre preset ibias vdd vss
* REFERENCE
Npdi ibias ibias pdm pdm pmos_lvt nfin=40    $ consumer diode, stacked as the source: lvt top at twice the width, 20 uA
Npdi2 pdm ibias vdd vdd pmos_rvt nfin=20     $ rvt bottom, 1 uA/fin
Npcp nbd ibias pcm pcm pmos_lvt nfin=40      $ 1:1 copy of ibias into the NMOS diode
Npcp2 pcm ibias vdd vdd pmos_rvt nfin=20
Nndi nbd nbd nbdm vss nmos_lvt nfin=32       $ NMOS diode, stacked as the sink
Nndi2 nbdm nbd vss vss nmos_lvt nfin=16      $ lvt bottom, 1.25 uA/fin: the sink stays saturated at the window bottom
* PUMP
* The PMOS top devices have their body on their own source: with it on vdd the operating
* point met singular-matrix warnings at their internal drain nodes, which fail a bench.
Nps sp ibias spm spm pmos_lvt nfin=121       $ lvt top on rvt bottom: spm stays far enough from the gate to keep the bottom saturated
Nps2 spm ibias vdd vdd pmos_rvt nfin=61       $ 3x the diode; 61 not 60 fins (+1.7 %) centres the up/dn match at vmid at tt
Nswpa a dnb sp vdd pmos_lvt nfin=12          $ dn steers the source into a
Nswpd d dn sp vdd pmos_lvt nfin=12           $ otherwise into the dummy node, same size
Nns sn nbd snm vss nmos_lvt nfin=96          $ sink top at twice the width: lower overdrive keeps the bottom saturated
Nns2 snm nbd vss vss nmos_lvt nfin=48        $ 3x the diode: 60 uA
Nswna a up sn vss nmos_lvt nfin=12           $ up steers the sink onto a
Nswnd d upb sn vss nmos_lvt nfin=12          $ otherwise onto the dummy node
* DUMMY BUFFER
Nbn1 b1 a bnt vss nmos_slvt nfin=2           $ slvt: the tail stays saturated with node A near the window bottom
Nbn2 d d bnt vss nmos_slvt nfin=2
Nbnt bnt nbd vss vss nmos_lvt nfin=8         $ tail about 20 uA: one device on the stacked diode's gate runs denser
Nbl1 b1 b1 vdd vdd pmos_lvt nfin=2           $ mirror load
Nbl2 d b1 vdd vdd pmos_lvt nfin=2
Cd d vss {1p*cfac}                           $ holds d through a one-sided pulse: 60 uA x 50 ps / 1 pF = 3 mV
* PRESET
Nsw a preset vpre vss nmos_slvt nfin=12      $ pulls node A to the preset level (bias: vmid or the quarter point)
* WIRE LOAD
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
