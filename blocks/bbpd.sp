.subckt bbpd ref fb early vdd vss
* STAGE 1
Nb1 s1 fb vdd vdd pmos_lvt nfin=1          $ 1 fin: light load on the fb line
Nb2 n1 ref s1 vdd pmos_lvt nfin=1          $ off while ref is high
Nb3 n1 fb vss vss nmos_lvt nfin=3          $ 3 fins against the 4-fin evaluation stack set the decision point
* STAGE 2
Nb4 n2 ref vdd vdd pmos_lvt nfin=1          $ minimum size
Nb5 n2 n1 m2 vss nmos_lvt nfin=4            $ 4 fins: n2 falls right after ref's edge, a sharp decision
Nb6 m2 ref vss vss nmos_lvt nfin=4
* STAGE 3
Nb7 q n2 vdd vdd pmos_lvt nfin=4            $ fb was low; 4 fins: fast into the output gate
Nb8 q ref m3 vss nmos_lvt nfin=4            $ clocked device on top: m3 is emptied every cycle, so no memory of the last decision
Nb9 m3 n2 vss vss nmos_lvt nfin=4            $ fb was high
* OUTPUT AND KEEPER
Nb10 early q vdd vdd pmos_lvt nfin=2        $ 2 fins drive the 20 fF logic line
Nb11 early q vss vss nmos_lvt nfin=2
Nb12 q early k1 vdd pmos_rvt nfin=1        $ weak rvt keeper: holds q high while ref is low
Nb13 k1 ref vdd vdd pmos_lvt nfin=1         $ clocked, so the keeper never fights the evaluation
Nb14 q early k2 vss nmos_rvt nfin=1         $ weak rvt keeper: holds q low
Nb15 k2 n2 vss vss nmos_lvt nfin=1          $ off once n2 has fallen, so it never fights q rising
* WIRE LOAD
Cw_s1 s1 vss {0.15f*cfac*wl}
Cw_n1 n1 vss {0.15f*cfac*wl}
Cw_n2 n2 vss {0.15f*cfac*wl}
Cw_m2 m2 vss {0.15f*cfac*wl}
Cw_q q vss {0.15f*cfac*wl}
Cw_m3 m3 vss {0.15f*cfac*wl}
Cw_k1 k1 vss {0.15f*cfac*wl}
Cw_k2 k2 vss {0.15f*cfac*wl}
Cw_early early vss {0.15f*cfac*wl}
.ends bbpd
