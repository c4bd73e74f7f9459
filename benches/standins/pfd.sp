* pfd stand-in (behavioural, XSPICE digital): tri-state phase-frequency detector.
* Two rising-edge D flops with D = 1, clocked by ref (up) and fb (dn); both cleared by
* up AND dn after the reset delay (the AND gate's 50 ps, inside the plan's 40-80 ps), so
* up = ref leads and the flops set only on a rising input edge: a fb (or ref) that is still
* high after the clear does not set its flop again. win = up OR dn.
* Inputs enter through adc_bridge at vdd/2 (an edge is seen at the first time point past the
* threshold: up to one time step of jitter); outputs leave through dac_bridge, 0..vdd above
* vss with 20 ps ramps. Every delay is set here (XSPICE defaults to 1 ns).
.subckt pfd ref fb en up upb dn dnb win vdd vss
Ain [%vd(ref vss) %vd(fb vss) %vd(en vss)] [dref dfb den] adc_pfd
Aone one one_pfd
* up flop (ref) and dn flop (fb): data, clk, set, reset, out, out_bar
Aup one dref NULL dclr dup dupb dff_pfd
Adn one dfb NULL dclr ddn ddnb dff_pfd
* clear after the reset delay: 50 ps on the rising edge, 2 ps on the falling edge
Aclr [dup ddn] dboth and_pfd
* en low holds both flops cleared
Aenb den dhold inv_pfd
Ahold [dboth dhold] dclr hold_pfd
Awin [dup ddn] dwin or_pfd
Aout [dup dupb ddn ddnb dwin] [%vd(up vss) %vd(upb vss) %vd(dn vss) %vd(dnb vss) %vd(win vss)]
+ dac_pfd
.model adc_pfd adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model one_pfd d_pullup(load=0)
.model dff_pfd d_dff(clk_delay=3p set_delay=3p reset_delay=3p rise_delay=1p fall_delay=1p ic=0)
.model and_pfd d_and(rise_delay=50p fall_delay=2p input_load=0)
.model inv_pfd d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model hold_pfd d_or(rise_delay=1p fall_delay=1p input_load=0)
.model or_pfd d_or(rise_delay=2p fall_delay=2p input_load=0)
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=0
+ t_rise=20p t_fall=20p)
.ends pfd
