* bbpd: bang-bang phase detector: a true-single-phase-clock (TSPC) flop clocked by ref samples
* fb; a clocked keeper holds the decision (15 devices).
* At ref's rising edge the flop takes fb's level: fb already high means fb rose first (fb leads
* ref) -> early = 1. early is valid from ~50 ps after ref's rising edge until the next one.
* Stages (clk = ref, D = fb):
*   1: n1 = NOT fb while ref is low; once ref is high n1 can only fall.
*   2: n2 precharged high while ref is low; at ref's rise it discharges if n1 is high (fb low).
*   3: q = NOT n2 while ref is high; off while ref is low. The clocked device sits on top (at q),
*      so the node below it is emptied every cycle and carries no memory of the last decision.
*   out: early = NOT q, driving the 20 fF logic line.
*   keeper: holds q while ref is low; its pull-up is clocked by ref and its pull-down is cut by
*      n2 falling, so it never fights the evaluation (an unclocked keeper gave a few ps of
*      hysteresis: the decision depended on the last one).
* Decision point: fb - ref ~ +6 ps at tt (fb up to ~6 ps after ref still counts as early), set by
* the input NMOS (3 fins) against the 4-fin evaluation stack; the PFD + pump's zero-charge offset
* (pfd_deadzone, tt) is +5.6 ps. Both histories resolve 1 ps either side (run-folder bisection).
.subckt bbpd ref fb early vdd vss
* --- stage 1
Nb1 s1 fb vdd vdd pmos_lvt nfin=1          $ input PMOS: n1 follows fb while ref is low; light load on the fb line
Nb2 n1 ref s1 vdd pmos_lvt nfin=1          $ clocked PMOS: off while ref is high
Nb3 n1 fb vss vss nmos_lvt nfin=3          $ input NMOS, 3 fins: n1 falls fast on fb's edge; sets the decision point
* --- stage 2
Nb4 n2 ref vdd vdd pmos_lvt nfin=1          $ precharge while ref is low: minimum size
Nb5 n2 n1 m2 vss nmos_lvt nfin=4            $ evaluation stack, 4 fins: n2 falls within a few ps of ref's edge (sharp decision)
Nb6 m2 ref vss vss nmos_lvt nfin=4
* --- stage 3
Nb7 q n2 vdd vdd pmos_lvt nfin=4            $ q rises when n2 has fallen (fb was low); 4 fins: fast, strong against the output gate
Nb8 q ref m3 vss nmos_lvt nfin=4            $ clocked device on top: m3 is emptied every cycle (no memory)
Nb9 m3 n2 vss vss nmos_lvt nfin=4            $ q falls when n2 stayed high (fb was high)
* --- output and keeper
Nb10 early q vdd vdd pmos_lvt nfin=2        $ early = NOT q; 2 fins drive the 20 fF logic line
Nb11 early q vss vss nmos_lvt nfin=2
Nb12 q early k1 vdd pmos_rvt nfin=1        $ keeper pull-up (weak, rvt): holds q high while ref is low
Nb13 k1 ref vdd vdd pmos_lvt nfin=1         $ clocked: off while ref is high, so it never fights the evaluation
Nb14 q early k2 vss nmos_rvt nfin=1         $ keeper pull-down (weak, rvt): holds q low
Nb15 k2 n2 vss vss nmos_lvt nfin=1          $ off once n2 has fallen (fb was low), so it never fights q rising
* --- wire load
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
