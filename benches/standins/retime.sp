* retime stand-in (behavioural, XSPICE digital): D flop clocked by the ring tap, on the rising
* edge when sel = 0 and on the falling edge when sel = 1 (clock = tap XOR sel).
* adc_bridge in at vdd/2, dac_bridge out 0..vdd above vss with 20 ps ramps; every delay set
* (tap to q about 6 ps + 10 ps to the half-swing of the ramp).
* cap: the tap, inverted and delayed 80 ps, taken on the rising edge of d (the block's first
* flip in retime_margin's sweep at tt).
.subckt retime d clk sel q cap vdd vss
Ain [%vd(d vss) %vd(clk vss) %vd(sel vss)] [dd dclk dsel] adc_rt
Ack [dclk dsel] dck xor_rt
Aff dd dck NULL NULL dq NULL dff_rt
Aout [dq] [%vd(q vss)] dac_rt
Alate dclk dlate inv_rt
Acap dlate dd NULL NULL dcap NULL dff_rt
Acapo [dcap] [%vd(cap vss)] dac_rt
.model adc_rt adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model xor_rt d_xor(rise_delay=2p fall_delay=2p input_load=0)
.model inv_rt d_inverter(rise_delay=80p fall_delay=80p input_load=0)
.model dff_rt d_dff(clk_delay=3p set_delay=3p reset_delay=3p rise_delay=1p fall_delay=1p ic=0)
.model dac_rt dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=0
+ t_rise=20p t_fall=20p)
.ends retime
