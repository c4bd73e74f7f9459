.subckt cml ringp ringn vbn vcm outp outn vdd vss
* INPUT COUPLING
Ccp ringp gp {20f*cfac}     $ 20 fF against about 1.5 fF of pair gate keeps 93 % of the ring swing
Ccn ringn gn {20f*cfac}
Rbp gp vcm {40k*rfac}       $ 40 k x 20 f = 0.8 ns: high-pass corner 0.2 GHz, far below the ring
Rbn gn vcm {40k*rfac}
* PAIR AND TAIL
Nip outn gp tail vss nmos_slvt nfin=48  $ slvt, wide: low Vgs leaves headroom for the tail, full switching on the ring swing
Nin outp gn tail vss nmos_slvt nfin=48
Ntl tail vbn vss vss nmos_lvt nfin=40   $ x40 mirror of the bias block's 1-fin diode
* LOADS
Rlp vdd outp {680*rfac}     $ 680 ohm x 20 fF = 14 ps
Rln vdd outn {680*rfac}
* WIRE LOAD
Cw_gp gp vss {0.15f*cfac*wl}
Cw_gn gn vss {0.15f*cfac*wl}
Cw_tail tail vss {0.15f*cfac*wl}
Cw_outp outp vss {0.15f*cfac*wl}
Cw_outn outn vss {0.15f*cfac*wl}
.ends cml
