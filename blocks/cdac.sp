* cdac: 6-bit charge DAC that cancels the divider's quantization charge on node A (sabspread)
.subckt cdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset ibias vdd vss

* ---- REFERENCE ----
Nib   ibias ibias vdd vdd pmos_lvt nfin=32   $ diode on the bias block's 20 uA sink: 0.625 uA a fin

* ---- GAIN DAC: (16 + g) x 0.625 uA INTO NREF ----
Ngb   nref  ibias vdd vdd pmos_lvt nfin=16   $ fixed 16 units, the x0.5 floor at g = 0
Ng0m  gs0   ibias vdd vdd pmos_lvt nfin=1
Ng0s  gs0   g0    nref vss nmos_lvt nfin=1   $ switch at the mirror drain, where its drop does no harm
Ng1m  gs1   ibias vdd vdd pmos_lvt nfin=2
Ng1s  gs1   g1    nref vss nmos_lvt nfin=1
Ng2m  gs2   ibias vdd vdd pmos_lvt nfin=4
Ng2s  gs2   g2    nref vss nmos_lvt nfin=1
Ng3m  gs3   ibias vdd vdd pmos_lvt nfin=8
Ng3s  gs3   g3    nref vss nmos_lvt nfin=2
Ng4m  gs4   ibias vdd vdd pmos_lvt nfin=16
Ng4s  gs4   g4    nref vss nmos_lvt nfin=4
Ng5m  gs5   ibias vdd vdd pmos_lvt nfin=32
Ng5s  gs5   g5    nref vss nmos_lvt nfin=8

* ---- NREF DIODE AND SHUNT ----
* Every NMOS current device is an rvt bottom under an lvt top of twice the width on the same gate.
* The top needs less gate drive, so the bottom keeps enough drain voltage to stay saturated, and
* every bottom (reference, code, sink) sits at the same drain voltage.
Nref  xr    nref  vss  vss nmos_rvt nfin=48  $ 48 fins: one code unit (2 fins) is I_nref/24
Nrt   nref  nref  xr   vss nmos_lvt nfin=96
Nsh   nref  lb    vss  vss nmos_lvt nfin=16  $ shunt: takes the gain current between pulses, so the whole DAC stops at once; 16 fins cut the current's tail short

* ---- CODE BRANCHES ----
Nc0   cm0 nref vss vss nmos_rvt nfin=2
Nc0s  xc  d0   cm0 vss nmos_slvt nfin=1      $ static switch; the code changes between pulses
Nc1   cm1 nref vss vss nmos_rvt nfin=4
Nc1s  xc  d1   cm1 vss nmos_slvt nfin=1
Nc2   cm2 nref vss vss nmos_rvt nfin=8
Nc2s  xc  d2   cm2 vss nmos_slvt nfin=2      $ switch fins = units / 2
Nc3   cm3 nref vss vss nmos_rvt nfin=16
Nc3s  xc  d3   cm3 vss nmos_slvt nfin=4
Nc4   cm4 nref vss vss nmos_rvt nfin=32
Nc4s  xc  d4   cm4 vss nmos_slvt nfin=8
Nc5   cm5 nref vss vss nmos_rvt nfin=64
Nc5s  xc  d5   cm5 vss nmos_slvt nfin=16
Nct   vbd nref xc  vss nmos_lvt nfin=128     $ one top for the code sum, sized as the sink's top: at d = 32 both bottoms see the same drain

* ---- SOURCE MIRROR AND MID-SCALE SINK ONTO A ----
* PMOS stacks as the NMOS ones (rvt bottom, slvt top at twice the width); the tops have their
* body on their own source, as in the pump.
Npd   xp  vbd vdd vdd pmos_rvt nfin=32       $ code-sum diode; 32 fins: vbd's gate charge, lost each pulse, moves the zero code over corners
Npdt  vbd vbd xp  xp  pmos_slvt nfin=64
Npo   xo  vbd vdd vdd pmos_rvt nfin=32       $ 1:1 source into a (d units)
Npot  a   vbd xo  xo  pmos_slvt nfin=64
Npu   vbd l   vdd vdd pmos_lvt nfin=8        $ holds vbd at vdd between pulses: no sub-threshold tail into samp or the next cycle
Nk    xk  nref vss vss nmos_rvt nfin=62      $ mid-scale sink, 31 units: the source loses vbd's gate charge in every pulse
Nkt   a   nref xk  vss nmos_lvt nfin=124

* ---- PULSE LATCH: L RISES WITH WIN, FALLS AFTER THE RAMP AND WIN ----
* lb = NOT(win OR (l AND rlow)), l = NOT lb. While l is high, r charges from vdd through Rr;
* once r has crossed the inverter's threshold, l falls as soon as win is low, so the DAC pulse
* lasts the RC time or the whole of a longer win.
Nlp1  lm   win  vdd vdd pmos_lvt nfin=2
Nlp2  lb   l    lm  lm  pmos_lvt nfin=2      $ series PMOS bodies on their own source (singular matrix at ss_cold otherwise)
Nlp3  lb   rlow lm  lm  pmos_lvt nfin=2
Nln1  lb   win  vss vss nmos_lvt nfin=1      $ win's load is this pair only (one fin each)
Nln2  lb   l    ln  vss nmos_lvt nfin=1
Nln3  ln   rlow vss vss nmos_lvt nfin=1
Nli1  l    lb   vdd vdd pmos_lvt nfin=2      $ drives Npu, Nsr and the latch
Nli2  l    lb   vss vss nmos_lvt nfin=1

* ---- PULSE TIMER ----
* Both timers are RC, charged from vdd and emptied by full-swing gates: a ramp from a mirrored
* current moved the widths by more than 2x with mismatch at ss_cold, where the mirrors run deep
* in weak inversion. Charged from l and lb instead, the resistors closed the latch on itself at
* DC and the loop's operating point failed at tt.
Rr    vdd  r    {135k*rfac}                  $ 5 uA through the reset pair between pulses
Cr    r    vss  {20f*cfac}                   $ DAC pulse ~1.6 ns at tt, longer than any pump pulse near lock
Nrr   r    lb   rr  vss nmos_lvt nfin=2
Nrr2  rr   sd   vss vss nmos_lvt nfin=2      $ empties r once samp has ended, long after l fell, so the next pulse starts from 0
Nri1  rlow r    vdd vdd pmos_lvt nfin=4      $ 4 fins a side: the threshold moves less with mismatch
Nri2  rlow r    vss vss nmos_lvt nfin=4

* ---- SAMPLE ONE-SHOT: SAMP = PRESET OR (LD AND SLOW) ----
* s is held at ground while l is high and charges from vdd through Rs once l has fallen; samp
* stays high until s crosses the inverter's threshold. ld is lb delayed by a slow inverter, so
* samp rises only after the DAC current has died away.
Nld1  ld   l    vdd vdd pmos_rvt nfin=1
Nld2  ld   l    vss vss nmos_rvt nfin=1
Cld   ld   vss  {1f*cfac}                    $ slows ld
Rs    vdd  s    {120k*rfac}                  $ samp about 1.6 ns at tt and 2.4 ns at ss_hot, so at ss_hot pulse, samp and reset fit a 6 ns gap between pulses
Nsr   s    l    vss vss nmos_lvt nfin=4      $ empties Cs within the shortest DAC pulse
Cs    s    vss  {20f*cfac}
Nsi1  slow s    vdd vdd pmos_lvt nfin=4
Nsi2  slow s    vss vss nmos_lvt nfin=4
Nsd1  sd   slow vdd vdd pmos_lvt nfin=1      $ full-swing gate for the timer reset; gated by s itself the reset lost to the
Nsd2  sd   slow vss vss nmos_lvt nfin=1      $ charging current at ss_hot and the pulse width varied from cycle to cycle
Nap1  am   preset vdd vdd pmos_lvt nfin=2
Nap2  sampn ld  am  am  pmos_lvt nfin=2
Nap3  sampn slow am am  pmos_lvt nfin=2
Nan1  sampn preset vss vss nmos_lvt nfin=1
Nan2  sampn ld  an  vss nmos_lvt nfin=2
Nan3  an   slow vss vss nmos_lvt nfin=2
Nbp   samp sampn vdd vdd pmos_lvt nfin=6     $ drives the filter's 16-fin switch, its samp_b inverter and the samp line
Nbn   samp sampn vss vss nmos_lvt nfin=4

* ---- WIRE LOAD ----
Cw_a     a     vss {0.15f*cfac*wl}
Cw_samp  samp  vss {0.15f*cfac*wl}
Cw_nref  nref  vss {0.15f*cfac*wl}
Cw_xr    xr    vss {0.15f*cfac*wl}
Cw_gs0   gs0   vss {0.15f*cfac*wl}
Cw_gs1   gs1   vss {0.15f*cfac*wl}
Cw_gs2   gs2   vss {0.15f*cfac*wl}
Cw_gs3   gs3   vss {0.15f*cfac*wl}
Cw_gs4   gs4   vss {0.15f*cfac*wl}
Cw_gs5   gs5   vss {0.15f*cfac*wl}
Cw_cm0   cm0   vss {0.15f*cfac*wl}
Cw_cm1   cm1   vss {0.15f*cfac*wl}
Cw_cm2   cm2   vss {0.15f*cfac*wl}
Cw_cm3   cm3   vss {0.15f*cfac*wl}
Cw_cm4   cm4   vss {0.15f*cfac*wl}
Cw_cm5   cm5   vss {0.15f*cfac*wl}
Cw_xc    xc    vss {0.15f*cfac*wl}
Cw_vbd   vbd   vss {0.15f*cfac*wl}
Cw_xp    xp    vss {0.15f*cfac*wl}
Cw_xo    xo    vss {0.15f*cfac*wl}
Cw_xk    xk    vss {0.15f*cfac*wl}
Cw_lm    lm    vss {0.15f*cfac*wl}
Cw_ln    ln    vss {0.15f*cfac*wl}
Cw_lb    lb    vss {0.15f*cfac*wl}
Cw_l     l     vss {0.15f*cfac*wl}
Cw_r     r     vss {0.15f*cfac*wl}
Cw_rr    rr    vss {0.15f*cfac*wl}
Cw_ld    ld    vss {0.15f*cfac*wl}
Cw_rlow  rlow  vss {0.15f*cfac*wl}
Cw_s     s     vss {0.15f*cfac*wl}
Cw_slow  slow  vss {0.15f*cfac*wl}
Cw_sd    sd    vss {0.15f*cfac*wl}
Cw_am    am    vss {0.15f*cfac*wl}
Cw_an    an    vss {0.15f*cfac*wl}
Cw_sampn sampn vss {0.15f*cfac*wl}
.ends cdac
