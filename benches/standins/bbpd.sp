* bbpd stand-in (behavioural, XSPICE digital): bang-bang sampler, a rising-edge D flop that
* samples fb on the ref edge: early = 1 when fb is already high, i.e. fb leads ref.
* adc_bridge in at vdd/2, dac_bridge out 0..vdd above vss with 20 ps ramps; every delay set.
.subckt bbpd ref fb early vdd vss
Ain [%vd(ref vss) %vd(fb vss)] [dref dfb] adc_bb
Aff dfb dref NULL NULL dq NULL dff_bb
Aout [dq] [%vd(early vss)] dac_bb
.model adc_bb adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model dff_bb d_dff(clk_delay=3p set_delay=3p reset_delay=3p rise_delay=1p fall_delay=1p ic=0)
.model dac_bb dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=0
+ t_rise=20p t_fall=20p)
.ends bbpd
