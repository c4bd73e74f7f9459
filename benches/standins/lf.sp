* lf stand-in: loop filter with sample-hold. R1-C1 and C2 on node a; an ideal switch (1 kohm
* on) joins a to the hold cap C3 on vtune while samp is high.
* Values for a crossover near 3 MHz with the stand-in pump (Icp 60 uA), |Kvco| 1.5 GHz/V
* (the stand-in ring's gain), N = 24: fc ~ Icp R1 |Kvco| / (2 pi N) = 3.0 MHz with R1 = 5 k;
* zero 1/(2 pi R1 C1) = 0.80 MHz (fc/3.7) with C1 = 40 pF; pole of R1 with C2 (2.5 pF) in
* series with C1, 13.5 MHz (4.5 fc); C3 = 1 pF (>= the plan's 0.5 pF hold cap) settles onto
* C2 through the switch in ~1 ns, within the 7 ns that samp is high each cycle.
.subckt lf a samp vtune vdd vss
R1 a n1 {5k*rfac}
C1 n1 vss {40p*cfac}
C2 a vss {2.5p*cfac}
C3 vtune vss {1p*cfac}
* switch: a conductance of 1/(1 kohm) scaled by samp thresholded at vdd/2 (0..1, smooth, so
* the step control sees no abrupt switch), 1e-12 S when open
Bctl ctl vss V=0.5*(1+tanh((V(samp,vss)-0.5*V(vdd,vss))/0.02))
Bsw a vtune I=V(a,vtune)*(V(ctl,vss)/1k+1e-12)
.ends lf
