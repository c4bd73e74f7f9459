* bias stand-in: ideal sources, all on when en is high and off when low.
* iref_cp and iref_dac each SINK 20 uA from the consumer (fading within ~50 mV of vss);
* vpre = vmid = vdd/2 - 0.025 V (middle of the control window) with preset_sel low, the quarter
* point 0.0625 + vdd/4 with it high; vbn = 0.35 V (CML tail bias) and
* vcm = 0.45 V (CML input common mode) are the stand-in's own nominal values.
.subckt bias en preset_sel iref_cp iref_dac vbn vpre vcm vdd vss
Ble le vss V=0.5*(1+tanh((V(en,vss)-0.5*V(vdd,vss))/0.02))
Bicp iref_cp vss I=20u*V(le,vss)*tanh(max(V(iref_cp,vss),0)/0.05)
Bidac iref_dac vss I=20u*V(le,vss)*tanh(max(V(iref_dac,vss),0)/0.05)
Bvbn vbn vss V=0.35*V(le,vss)
Bls ls vss V=0.5*(1+tanh((V(preset_sel,vss)-0.5*V(vdd,vss))/0.02))
Bvpre vpre vss V=((0.5*V(vdd,vss)-0.025)*(1-V(ls,vss))+(0.0625+0.25*V(vdd,vss))*V(ls,vss))*V(le,vss)
Bvcm vcm vss V=0.45*V(le,vss)
.ends bias
