* cdac: 6-bit binary-weighted quantization-noise cancelling charge DAC (sabspread)
* Ports (interfaces contract): win d0..d5 (code, LSB first, offset binary) g0..g5 (gain, LSB
* first) a (node A) samp (loop-filter sample switch) preset ibias vdd vss.
*
* Operation. The rise of win starts a fixed pulse: it resets the ramp r (through the coupling cap
* Cc onto k, ~80 ps), then r charges at 2.5 uA. While r is low the shunt Nsh is off and the gain
* current flows into the reference diode nref, so the d selected code branches draw d units
* through the PMOS diode vbd (mirrored 1:1 into node a: d units SOURCED) and the mid-scale sink Nk
* draws 32 units from a: net (d - 32) x I_unit. As r passes ~0.25-0.3 V the shunt takes the gain
* current, nref falls and every branch stops together (the end of the pulse is soft, ~0.3 ns, but
* common to all branches). The DAC is switched at its reference: no steering switch, no dump;
* the outputs stay on node a all the time, so no internal node swings onto a at the edges.
* The pulse ends by the ramp whatever the width of win (a 3 ns win gives one pulse, cdac_charge),
* and nothing restarts it until the next rise of win.
* q = "r below V1" (PMOS with resistor load, ~0.35 V at tt): high during the pulse. Outside it q
* holds vbd at vdd (Npu), which removes the slow sub-threshold tail of vbd that otherwise leaks
* source charge after samp and into the next cycle.
* samp = preset OR (r between V1 and V2): one CMOS gate, pull-up q-r-k in series (k blocks the
* glitch while r is being reset through the window), pull-down gated by pb = NOT preset.
* samp follows the pulse (r from V1 ~0.35 V to V2 ~0.5 V at tt).
* No latch: no .ic hint needed. win sees Cc (6 fF) as load.
*
* Measured (cdac_charge, node A held at 0.15 V / vmid / vdd-0.2 V; 43 devices):
*   tt:      q_lsb 1.79/1.63/1.45 fC; d = 32: +6.98/+0.53/-6.80 LSB; INL 1.66/1.18/0.98 LSB;
*            gain x0.49..x2.56; pulse 1.62 ns; samp 2.23-3.00 ns after win; memory <= 0.33 LSB
*   ss_hot:  q_lsb 2.07/1.94/1.74 fC; d = 32: +5.58/+0.20/-5.79 LSB; pulse 1.97 ns;
*            samp 2.76-3.87 ns; late charge (after samp) <= 1.07 fC (leakage at 125 C)
*   ff_cold: q_lsb 1.53/1.34/1.15 fC; d = 32: +9.55/+1.22/-8.85 LSB; pulse 1.22 ns;
*            samp 1.78-2.31 ns
*
* Current chain (fin ratios; "unit" = one LSB of current):
*   ibias: diode PMOS, 20 uA from the bias block on 32 fins -> 0.625 uA per fin.
*   gain DAC: PMOS mirrors of 16 + g fins (g0..g5 switch 1,2,4,8,16,32 fins at their drains) into
*     the nref diode (24 fins): I_nref = (16 + g) x 0.625 uA, a unit (1 fin) is 1/24 of it.
*   code: NMOS branches of 1..32 fins on nref with static switches at the drains, summed into the
*     PMOS diode vbd, mirrored 1:1 (Npo) onto a. Sink Nk: 35 fins on nref (32 units + 3 fins trim:
*     the single 20 nm devices copy with their drain voltages, so the source path runs ~9 % above
*     the fin ratio at vmid; 35 puts the d = 32 charge at +0.5 LSB at vmid, cdac_charge tt).
*   Single devices (no self-cascodes): the d = 32 charge moves with node A, about +7 LSB at 0.15 V
*   and -7 LSB at vdd-0.2 V (cdac_charge tt), and the code branches' drain (vbd) moves with the
*   code (INL ~1.2 LSB at vmid). A code change closes switches onto vbd and leaves ~0.3-0.5 fC on
*   node A outside the pulse (memory ~0.3 LSB at tt).
.subckt cdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset ibias vdd vss

* ---- reference: ibias diode ----
Nib   ibias ibias vdd vdd pmos_lvt nfin=32   $ diode on the bias block's 20 uA sink; 0.625 uA/fin sets the gain unit

* ---- gain DAC: (16 + g) x 0.625 uA into nref ----
Ngb   nref  ibias vdd vdd pmos_lvt nfin=16   $ fixed 16 units: the x0.5 floor at g = 0
Ng0m  gs0   ibias vdd vdd pmos_lvt nfin=1    $ gain bit 0: 1 unit
Ng0s  gs0   g0    nref vss nmos_lvt nfin=1   $ static switch at the mirror drain (drop harmless there)
Ng1m  gs1   ibias vdd vdd pmos_lvt nfin=2    $ gain bit 1: 2 units
Ng1s  gs1   g1    nref vss nmos_lvt nfin=1   $ 1.25 uA: one fin
Ng2m  gs2   ibias vdd vdd pmos_lvt nfin=4    $ gain bit 2: 4 units
Ng2s  gs2   g2    nref vss nmos_lvt nfin=1   $ 2.5 uA: one fin
Ng3m  gs3   ibias vdd vdd pmos_lvt nfin=8    $ gain bit 3: 8 units
Ng3s  gs3   g3    nref vss nmos_lvt nfin=2   $ 5 uA
Ng4m  gs4   ibias vdd vdd pmos_lvt nfin=16   $ gain bit 4: 16 units
Ng4s  gs4   g4    nref vss nmos_lvt nfin=4   $ 10 uA
Ng5m  gs5   ibias vdd vdd pmos_lvt nfin=32   $ gain bit 5: 32 units
Ng5s  gs5   g5    nref vss nmos_lvt nfin=8   $ 20 uA

* ---- nref: reference diode, and the shunt that switches the whole DAC ----
Nref  nref  nref  vss  vss nmos_lvt nfin=24  $ 24 fins: one code unit (1 fin) = I_nref/24, ~0.9 uA at g = 16
Nsh   nref  r     vss  vss nmos_lvt nfin=8   $ shunt: off while r < ~0.25 V; 8 fins hold nref < 50 mV with 50 uA of gain current (g = 63)

* ---- code branches: 2^i fins on nref, static switch d_i at the drain ----
Nc0   cm0 nref vss vss nmos_lvt nfin=1       $ bit 0: 1 unit
Nc0s  vbd d0   cm0 vss nmos_slvt nfin=1      $ static switch (code changes between pulses); slvt: low drop with vbd ~0.4 V
Nc1   cm1 nref vss vss nmos_lvt nfin=2       $ bit 1: 2 units
Nc1s  vbd d1   cm1 vss nmos_slvt nfin=1
Nc2   cm2 nref vss vss nmos_lvt nfin=4       $ bit 2: 4 units
Nc2s  vbd d2   cm2 vss nmos_slvt nfin=2      $ switch fins = units/2
Nc3   cm3 nref vss vss nmos_lvt nfin=8       $ bit 3: 8 units
Nc3s  vbd d3   cm3 vss nmos_slvt nfin=4
Nc4   cm4 nref vss vss nmos_lvt nfin=16      $ bit 4: 16 units
Nc4s  vbd d4   cm4 vss nmos_slvt nfin=8
Nc5   cm5 nref vss vss nmos_lvt nfin=32      $ bit 5: 32 units
Nc5s  vbd d5   cm5 vss nmos_slvt nfin=16

* ---- source mirror and mid-scale sink, straight onto a ----
Npd   vbd vbd vdd vdd pmos_lvt nfin=32       $ code-sum diode; 32 fins: <= 2 uA/fin at d = 63 keeps Vsd headroom at a = vdd-0.2 V
Npo   a   vbd vdd vdd pmos_lvt nfin=32       $ 1:1 source into a (d units)
Npu   vbd q   vdd vdd pmos_lvt nfin=8        $ holds vbd at vdd between pulses (q low): no sub-threshold tail after samp, and a stiff vbd when code switches close
Nk    a   nref vss vss nmos_lvt nfin=35      $ mid-scale sink: 32 units + 3 fins trim (d = 32 centred at vmid, tt)

* ---- pulse: ramp r, reset for ~80 ps by the rise of win, charged at 2.5 uA ----
Cc    win k   {6f*cfac}                      $ couples the win edge onto k (~0.55 V step)
Rk    k   vss {12k*rfac}                     $ k decays with ~80 ps: the reset ends even if win stays high
Nrr   r   k   vss vss nmos_slvt nfin=16      $ reset: discharges Cr from vdd in ~30 ps; slvt: conducts on the k step
Nrc   r   ibias vdd vdd pmos_lvt nfin=4      $ ramp current 4 x 0.625 = 2.5 uA
Cr    r   vss {16f*cfac}                     $ ramp cap: DAC pulse ~1.6 ns at tt, > 1 ns at ff_cold

* ---- q: high while r < V1 ----
Nqp   q   r   vdd vdd pmos_lvt nfin=1        $ 1 fin against Rq: q trips near r ~0.35 V at tt
Rq    q   vss {100k*rfac}                    $ load; current only during the pulse; q falls in ~70 ps

* ---- samp = preset OR (V1 < r < V2) ----
Rpb   pb  vdd {200k*rfac}                    $ pb = NOT preset: resistor load, current only while preset is high
Nbn   pb  preset vss vss nmos_lvt nfin=1     $ pulls pb low during preset
Ns1   samp pb  vdd vdd pmos_lvt nfin=2       $ preset: samp high through this device
Ns2   sm  q    vdd vdd pmos_lvt nfin=4       $ pull-up path: q low (pulse over) ...
Ns3   sk  r   sm  vdd pmos_slvt nfin=8       $ ... and r below V2 (slvt, 8 fins against the 1-fin rvt: V2 ~0.5 V, above V1) ...
Ns7   samp k   sk  vdd pmos_lvt nfin=4       $ ... and k low: blocks the glitch while the reset pulls r through the window
Ns4   samp q   sn  vss nmos_lvt nfin=1       $ pull-down: q high (pulse) ...
Ns5   samp r   sn  vss nmos_rvt nfin=1       $ ... or r above V2 (rvt, 1 fin: weak, V2 high)
Ns6   sn   pb  vss vss nmos_lvt nfin=2       $ pull-down disabled during preset

* ---- wire load on every net the block drives ----
Cw_a    a    vss {0.15f*cfac*wl}
Cw_samp samp vss {0.15f*cfac*wl}
Cw_nref nref vss {0.15f*cfac*wl}
Cw_gs0  gs0  vss {0.15f*cfac*wl}
Cw_gs1  gs1  vss {0.15f*cfac*wl}
Cw_gs2  gs2  vss {0.15f*cfac*wl}
Cw_gs3  gs3  vss {0.15f*cfac*wl}
Cw_gs4  gs4  vss {0.15f*cfac*wl}
Cw_gs5  gs5  vss {0.15f*cfac*wl}
Cw_cm0  cm0  vss {0.15f*cfac*wl}
Cw_cm1  cm1  vss {0.15f*cfac*wl}
Cw_cm2  cm2  vss {0.15f*cfac*wl}
Cw_cm3  cm3  vss {0.15f*cfac*wl}
Cw_cm4  cm4  vss {0.15f*cfac*wl}
Cw_cm5  cm5  vss {0.15f*cfac*wl}
Cw_vbd  vbd  vss {0.15f*cfac*wl}
Cw_k    k    vss {0.15f*cfac*wl}
Cw_r    r    vss {0.15f*cfac*wl}
Cw_q    q    vss {0.15f*cfac*wl}
Cw_pb   pb   vss {0.15f*cfac*wl}
Cw_sm   sm   vss {0.15f*cfac*wl}
Cw_sk   sk   vss {0.15f*cfac*wl}
Cw_sn   sn   vss {0.15f*cfac*wl}
.ends cdac
