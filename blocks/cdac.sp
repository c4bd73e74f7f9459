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

* ---- NREF DIODE AND CASCODE BIAS ----
* Every NMOS current device is an rvt bottom on nref under its own lvt top on vcas, so every
* bottom sits at the reference's drain voltage whatever the code and node A do.
Nref  xr    nref  vss  vss nmos_rvt nfin=48  $ 48 fins: one code unit (2 fins) is I_nref/24
Nrt   nref  vcas  xr   vss nmos_lvt nfin=48  $ at the code tops' density, so xr is their bottoms' drain voltage
Ncp   vcas  ibias vdd  vdd pmos_lvt nfin=4   $ 2.5 uA
Ncb   vcas  vcas  vcb  vss nmos_rvt nfin=6   $ replica, two stacked: 12 fins against the mismatch that a small replica would add to every top
Ncb2  vcb   vcas  vss  vss nmos_rvt nfin=6

* ---- CODE BRANCHES ----
* Every unit runs at all times. Between pulses a branch sinks from the dump. In the pulse it
* sinks from node A if its bit is low and from the dump if it is high, so node A loses (63 - d)
* units. Only the switch on l touches node A, so the code's edges between pulses do not reach
* it, and the keeper leaves no node floating, which the operating point at ss_cold needs.
Nc0   cm0    nref   vss   vss nmos_rvt nfin=2  $ one unit: two fins at the reference's density
Nc0t  x0     vcas   cm0   vss nmos_lvt nfin=2  $ each branch its own top, as wide as its bottom
Nc0l  x0     lb     y0    vss nmos_slvt nfin=1 $ between pulses, through y
Nc0y  y0     lbx    dmp   vss nmos_slvt nfin=1
Nc0d  x0     d0     dmp   vss nmos_slvt nfin=1 $ in the pulse, d high
Nc0b  x0     db0    m0    vss nmos_slvt nfin=1 $ in the pulse, d low, through m
Nc0a  m0     l      a     vss nmos_slvt nfin=1 $ a fin a unit on the path to node A, so every branch drops the same voltage
Nc0k  m0     lb     y0    vss nmos_slvt nfin=1 $ holds m at the dump between pulses
Nc1   cm1    nref   vss   vss nmos_rvt nfin=4
Nc1t  x1     vcas   cm1   vss nmos_lvt nfin=4
Nc1l  x1     lb     y1    vss nmos_slvt nfin=1
Nc1y  y1     lbx    dmp   vss nmos_slvt nfin=1
Nc1d  x1     d1     dmp   vss nmos_slvt nfin=1
Nc1b  x1     db1    m1    vss nmos_slvt nfin=2
Nc1a  m1     l      a     vss nmos_slvt nfin=2
Nc1k  m1     lb     y1    vss nmos_slvt nfin=1
Nc2   cm2    nref   vss   vss nmos_rvt nfin=8
Nc2t  x2     vcas   cm2   vss nmos_lvt nfin=8
Nc2l  x2     lb     y2    vss nmos_slvt nfin=1
Nc2y  y2     lbx    dmp   vss nmos_slvt nfin=1
Nc2d  x2     d2     dmp   vss nmos_slvt nfin=1
Nc2b  x2     db2    m2    vss nmos_slvt nfin=4
Nc2a  m2     l      a     vss nmos_slvt nfin=4
Nc2k  m2     lb     y2    vss nmos_slvt nfin=1
Nc3   cm3    nref   vss   vss nmos_rvt nfin=16
Nc3t  x3     vcas   cm3   vss nmos_lvt nfin=16
Nc3l  x3     lb     y3    vss nmos_slvt nfin=2
Nc3y  y3     lbx    dmp   vss nmos_slvt nfin=2
Nc3d  x3     d3     dmp   vss nmos_slvt nfin=2
Nc3b  x3     db3    m3    vss nmos_slvt nfin=8
Nc3a  m3     l      a     vss nmos_slvt nfin=8
Nc3k  m3     lb     y3    vss nmos_slvt nfin=1
Nc4   cm4    nref   vss   vss nmos_rvt nfin=32
Nc4t  x4     vcas   cm4   vss nmos_lvt nfin=32
Nc4l  x4     lb     y4    vss nmos_slvt nfin=4
Nc4y  y4     lbx    dmp   vss nmos_slvt nfin=4
Nc4d  x4     d4     dmp   vss nmos_slvt nfin=4
Nc4b  x4     db4    m4    vss nmos_slvt nfin=16
Nc4a  m4     l      a     vss nmos_slvt nfin=16
Nc4k  m4     lb     y4    vss nmos_slvt nfin=1
Nc5   cm5    nref   vss   vss nmos_rvt nfin=64
Nc5t  x5     vcas   cm5   vss nmos_lvt nfin=64
Nc5l  x5     lb     y5    vss nmos_slvt nfin=8
Nc5y  y5     lbx    dmp   vss nmos_slvt nfin=8
Nc5d  x5     d5     dmp   vss nmos_slvt nfin=8
Nc5b  x5     db5    m5    vss nmos_slvt nfin=32
Nc5a  m5     l      a     vss nmos_slvt nfin=32
Nc5k  m5     lb     y5    vss nmos_slvt nfin=1

* ---- BIT INVERTERS ----
Ni0p  db0    d0     vdd   vdd pmos_lvt nfin=1
Ni0n  db0    d0     vss   vss nmos_lvt nfin=1
Ni1p  db1    d1     vdd   vdd pmos_lvt nfin=1
Ni1n  db1    d1     vss   vss nmos_lvt nfin=1
Ni2p  db2    d2     vdd   vdd pmos_lvt nfin=1
Ni2n  db2    d2     vss   vss nmos_lvt nfin=1
Ni3p  db3    d3     vdd   vdd pmos_lvt nfin=1
Ni3n  db3    d3     vss   vss nmos_lvt nfin=1
Ni4p  db4    d4     vdd   vdd pmos_lvt nfin=1
Ni4n  db4    d4     vss   vss nmos_lvt nfin=1
Ni5p  db5    d5     vdd   vdd pmos_lvt nfin=1
Ni5n  db5    d5     vss   vss nmos_lvt nfin=1

* ---- DUMP HELD AT NODE A ----
* A PMOS pair, because an NMOS pair's tail starved at the window's bottom. The dump capacitor is
* the loop's dominant pole, and every other node in the loop is a diode.
Ndt   dt   nref vss  vss nmos_rvt nfin=16    $ 8-unit tail, so the pair follows the gain word as the units do
Ndtd  dt   dt   vdd  vdd pmos_lvt nfin=8
Ndtm  ds   dt   vdd  vdd pmos_lvt nfin=8
Nda   dva  a    ds   ds  pmos_slvt nfin=16   $ slvt and wide, so the tail keeps its drain voltage at the top of the window at ss_cold; bodies on ds, as in the latch
Ndb   dq   dmp  ds   ds  pmos_slvt nfin=16
Nva   dva  dva  vss  vss nmos_lvt nfin=2
Ndq   dq   dq   vss  vss nmos_lvt nfin=2
Ndm   dp   dq   vss  vss nmos_lvt nfin=2
Ndl   dp   dp   vdd  vdd pmos_lvt nfin=2
Ndp   dmp  dp   vdd  vdd pmos_lvt nfin=32    $ 16 x the load: 63 units with the pair balanced
Cd    dmp  vss  {0.5p*cfac}                 $ holds the dump through a pulse that takes all 63 units away

* ---- FIXED SOURCE ONTO A ----
* The same units feed the source's diode in every pulse, so the gate charge vbd loses at the
* start of each pulse does not depend on the code.
Nf    cmf  nref vss  vss nmos_rvt nfin=63    $ 31.5 units: less the gate charge vbd loses, the source nets about the 31 units code 32 sinks
Nft   xf   vcas cmf  vss nmos_lvt nfin=63
Nfs   vbd  l    xf   vss nmos_slvt nfin=16
* PMOS stacks: rvt bottom, slvt top at twice the width, body on its own source as in the pump
Npd   xp  vbd vdd vdd pmos_rvt nfin=32
Npdt  vbd vbd xp  xp  pmos_slvt nfin=64
Npo   xo  vbd vdd vdd pmos_rvt nfin=32       $ 1:1 source into a
Npot  a   vbd xo  xo  pmos_slvt nfin=64
Npu   vbd l   vdd vdd pmos_lvt nfin=8        $ holds vbd at vdd between pulses: no sub-threshold tail into samp or the next cycle

* ---- DUMP GATE ----
* The dump path conducts only while lb and lbx are both high, so it turns off as lb falls,
* before l takes a branch to node A, and turns on one gate after l has fallen. A branch that met node A
* and the dump at once passed charge between them at every pulse end. NOR gates made the same
* sequence but left the operating point unsolved at ss_cold.
Nx1p  lbx    l      vdd vdd pmos_lvt nfin=2
Nx1n  lbx    l      vss vss nmos_lvt nfin=1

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
Nli1  l    lb   vdd vdd pmos_lvt nfin=6      $ drives the 79 fins of the node-A and feed switches, Npu, Nsr and the latch
Nli2  l    lb   vss vss nmos_lvt nfin=3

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
Cw_vcas  vcas  vss {0.15f*cfac*wl}
Cw_vcb   vcb   vss {0.15f*cfac*wl}
Cw_gs0   gs0   vss {0.15f*cfac*wl}
Cw_gs1   gs1   vss {0.15f*cfac*wl}
Cw_gs2   gs2   vss {0.15f*cfac*wl}
Cw_gs3   gs3   vss {0.15f*cfac*wl}
Cw_gs4   gs4   vss {0.15f*cfac*wl}
Cw_gs5   gs5   vss {0.15f*cfac*wl}
Cw_cm0   cm0   vss {0.15f*cfac*wl}
Cw_x0    x0    vss {0.15f*cfac*wl}
Cw_m0    m0    vss {0.15f*cfac*wl}
Cw_cm1   cm1   vss {0.15f*cfac*wl}
Cw_x1    x1    vss {0.15f*cfac*wl}
Cw_m1    m1    vss {0.15f*cfac*wl}
Cw_cm2   cm2   vss {0.15f*cfac*wl}
Cw_x2    x2    vss {0.15f*cfac*wl}
Cw_m2    m2    vss {0.15f*cfac*wl}
Cw_cm3   cm3   vss {0.15f*cfac*wl}
Cw_x3    x3    vss {0.15f*cfac*wl}
Cw_m3    m3    vss {0.15f*cfac*wl}
Cw_cm4   cm4   vss {0.15f*cfac*wl}
Cw_x4    x4    vss {0.15f*cfac*wl}
Cw_m4    m4    vss {0.15f*cfac*wl}
Cw_cm5   cm5   vss {0.15f*cfac*wl}
Cw_x5    x5    vss {0.15f*cfac*wl}
Cw_m5    m5    vss {0.15f*cfac*wl}
Cw_dmp   dmp   vss {0.15f*cfac*wl}
Cw_dp    dp    vss {0.15f*cfac*wl}
Cw_dq    dq    vss {0.15f*cfac*wl}
Cw_dt    dt    vss {0.15f*cfac*wl}
Cw_ds    ds    vss {0.15f*cfac*wl}
Cw_dva   dva   vss {0.15f*cfac*wl}
Cw_cmf   cmf   vss {0.15f*cfac*wl}
Cw_xf    xf    vss {0.15f*cfac*wl}
Cw_vbd   vbd   vss {0.15f*cfac*wl}
Cw_xp    xp    vss {0.15f*cfac*wl}
Cw_xo    xo    vss {0.15f*cfac*wl}
Cw_lbx   lbx   vss {0.15f*cfac*wl}
Cw_y0    y0    vss {0.15f*cfac*wl}
Cw_y1    y1    vss {0.15f*cfac*wl}
Cw_y2    y2    vss {0.15f*cfac*wl}
Cw_y3    y3    vss {0.15f*cfac*wl}
Cw_y4    y4    vss {0.15f*cfac*wl}
Cw_y5    y5    vss {0.15f*cfac*wl}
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
