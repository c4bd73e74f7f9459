* lf: passive third-order loop filter with sample-hold (sabspread)
* Ports (interfaces contract): a (node A: pump and CDAC output) samp (1 = sample) vtune vdd vss.
* Node A carries R1-C1 (the zero) and C2 (the first pole; it also keeps the in-cycle swing of
* node A small); after the pump and CDAC pulses the CDAC's samp closes the transmission gate and
* node A shares onto the hold cap C3, which alone sets vtune for the rest of the cycle.
* Values from the measured ring (benches/lib/ringcurve.py at tt, bands 10-13, in the first
* loop bring-up): |Kvco| ~1.8 GHz/V at the lock point near vmid (0.8 .. 2.4 GHz/V over the
* window, so the bandwidth moves about x0.45 .. x1.3 with the lock point), Icp 60 uA, N = 24:
*   R1 = 4.2 kOhm: crossover fc = Icp R1 |Kvco| / (2 pi N) = 3.0 MHz (-3 dB ~5 MHz).
*   C1 = 50 pF: zero at 1/(2 pi R1 C1) = 0.76 MHz (<= fc/4).
*   C2 = 3.2 pF: pole at 1/(2 pi R1 C2) = 11.8 MHz (~4 fc); 50 fC (2.5 VCO periods of 60 uA,
*     the CDAC's full scale) moves node A by 16 mV (<= 60 mV in a cycle).
*   C3 = 1 pF: each sample moves vtune C2/(C2+C3) = 0.76 of the way to node A, a sample-hold
*     pole near -ln(0.24) x 125 MHz / (2 pi) = 28 MHz (>= 4 fc).
.subckt lf a samp vtune vdd vss
R1    a   n1  {4.2k*rfac}      $ loop-filter zero resistor: sets fc with Icp and Kvco
C1    n1  vss {50p*cfac}       $ integrating cap: zero at fc/4
C2    a   vss {3.2p*cfac}      $ first pole ~4 fc; node A swing 16 mV for 50 fC
C3    vtune vss {1p*cfac}      $ hold cap (>= 0.5 pF); sample-hold pole ~28 MHz
Nsn   a   samp  vtune vss nmos_slvt nfin=16   $ TG: 16+16 slvt fins ~0.35-0.45 kOhm over 0.15..0.5 V,
Nsp   a   sampb vtune vdd pmos_slvt nfin=16   $ so C2 and C3 share with tau ~0.15 ns inside a 0.75 ns samp
Nip   sampb samp vdd vdd pmos_lvt nfin=2      $ samp_b for the PMOS half; 2 fins drive the 16-fin gate
Nin   sampb samp vss vss nmos_lvt nfin=2
Cw_n1    n1    vss {0.15f*cfac*wl}
Cw_sampb sampb vss {0.15f*cfac*wl}
Cw_vtune vtune vss {0.15f*cfac*wl}
.ends lf
