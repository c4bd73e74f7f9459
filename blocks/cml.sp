* cml: CML output buffer of sabspread (ring nodes to the half-rate serializer)
* Inputs AC-coupled from the ring nodes and biased at vcm; NMOS differential pair with an NMOS
* tail; resistor loads to vdd. outp follows ringp. Load in the loop: 5 fF gate + 10 fF wire a side.
* Bias (bias block): vbn is the gate of its diode-connected nmos_lvt, nfin = 1, carrying iref
* (20 uA at tt); the tail (nmos_lvt, nfin = 40) mirrors it x40: 0.8 mA with its drain at vbn,
* ~0.6 mA with the tail node at 0.16-0.19 V (tt). vcm = 0.643 vdd from the bias block (0.45 V).
* Devices: 3 transistors, 4 resistors, 2 capacitors.
.subckt cml ringp ringn vbn vcm outp outn vdd vss
Ccp ringp gp {20f*cfac}     $ coupling: 20 fF against ~1.5 fF of pair gate keeps ~93 % of the ring swing
Ccn ringn gn {20f*cfac}
Rbp gp vcm {40k*rfac}       $ bias: 40 k x 20 f = 0.8 ns, high-pass corner 0.2 GHz (<< 2.3 GHz)
Rbn gn vcm {40k*rfac}
Nip outn gp tail vss nmos_slvt nfin=48  $ slvt, wide: low Vgs leaves 0.12-0.2 V for the tail and switches fully on +-0.15 V
Nin outp gn tail vss nmos_slvt nfin=48
Ntl tail vbn vss vss nmos_lvt nfin=40   $ x40 mirror of the bias block's 1-fin, 20 uA diode
Rlp vdd outp {680*rfac}     $ ~0.6 mA x 680 ohm: ~0.41 V swing at tt; 680 ohm x ~20 fF = 14 ps
Rln vdd outn {680*rfac}
Cw_gp gp vss {0.15f*cfac*wl}
Cw_gn gn vss {0.15f*cfac*wl}
Cw_tail tail vss {0.15f*cfac*wl}
Cw_outp outp vss {0.15f*cfac*wl}
Cw_outn outn vss {0.15f*cfac*wl}
.ends cml
