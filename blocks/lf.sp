.subckt lf a samp vtune vdd vss
* FILTER
R1    a   n1  {4.2k*rfac}      $ design Icp 60 uA, |Kvco| 1.8 GHz/V, N 24: crossover 3.0 MHz
C1    n1  vss {80p*cfac}       $ zero at 0.47 MHz holds the peaking where Kvco is low, at 1.6x the area of 50 pF
C2    a   vss {3.2p*cfac}      $ pole at 11.8 MHz, and 50 fC moves node A by 16 mV
C3    vtune vss {1p*cfac}      $ hold cap: each sample moves vtune 0.76 of the way, a pole near 28 MHz
* SAMPLE SWITCH
Nsn   a   samp  vtune vss nmos_slvt nfin=16   $ slvt, 16 fins a side: C2 and C3 share well within
Nsp   a   sampb vtune vdd pmos_slvt nfin=16   $ one samp pulse over the whole window
Nip   sampb samp vdd vdd pmos_lvt nfin=2      $ 2 fins drive the 16-fin gate
Nin   sampb samp vss vss nmos_lvt nfin=2
* WIRE LOAD
Cw_n1    n1    vss {0.15f*cfac*wl}
Cw_sampb sampb vss {0.15f*cfac*wl}
Cw_vtune vtune vss {0.15f*cfac*wl}
.ends lf
