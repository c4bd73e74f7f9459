* cdac stand-in (behavioural): charge DAC beside the pump.
* A 1 ns pulse starts at the rising edge of win (the PFD's first edge of the cycle); during it
* the DAC sources (d - 32) x I_lsb x gain into a (offset binary: d = 32 is zero charge,
* d > 32 sources, d < 32 sinks). I_lsb = 0.078125 x the reference current (1.5625 uA at
* 20 uA), so one LSB is 1.5625 fC at gain 1 and full scale +-32 LSB = +-2.5 VCO periods of
* the 60 uA pump charge at 3.0 GHz. gain = 0.5 + 1.5 g/63 (x0.5 .. x2; this mapping is the
* stand-in's own assumption). samp is low during the pulse and high otherwise (the S/H switch
* closes after the pulse ends), and high while preset is high.
* The one-shot is XSPICE digital: a D flop (D = 1) clocked by win and cleared by its own
* output delayed 1 ns; adc_bridge in at vdd/2, dac_bridge out with 20 ps ramps (samp 0..vdd
* above vss; the internal pulse node ps 0..1 V). Every delay is set here.
* The reference enters at ibias through a 10 kohm load from vdd whose current is sensed.
.subckt cdac win d0 d1 d2 d3 d4 d5 g0 g1 g2 g3 g4 g5 a samp preset ibias vdd vss
Vsen vdd nd 0
Rdio nd ibias 10k
* one-shot: set by the rising edge of win, cleared 1 ns later
Ain [%vd(win vss) %vd(preset vss)] [dwin dpre] adc_dac
Aone one one_dac
Aff one dwin NULL dclr dps dpsb dff_dac
Adl dps dclr dly_dac
* samp = (NOT pulse) OR preset
Asamp [dpsb dpre] dsamp or_dac
Aps [dps] [%vd(ps vss)] dacn_dac
Asp [dsamp] [%vd(samp vss)] dac_dac
.model adc_dac adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model one_dac d_pullup(load=0)
.model dff_dac d_dff(clk_delay=3p set_delay=3p reset_delay=3p rise_delay=1p fall_delay=1p ic=0)
* 1 ns pulse width; the clear falls 2 ps after the pulse
.model dly_dac d_buffer(rise_delay=1n fall_delay=2p input_load=0)
.model or_dac d_or(rise_delay=2p fall_delay=2p input_load=0)
.model dac_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=0
+ t_rise=20p t_fall=20p)
.model dacn_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise=20p t_fall=20p)
* code and gain, each bit thresholded at vdd/2 (static inputs)
Bcode code vss V=0.5*(1+tanh((V(d0,vss)-0.5*V(vdd,vss))/0.02))
+ +2*0.5*(1+tanh((V(d1,vss)-0.5*V(vdd,vss))/0.02))
+ +4*0.5*(1+tanh((V(d2,vss)-0.5*V(vdd,vss))/0.02))
+ +8*0.5*(1+tanh((V(d3,vss)-0.5*V(vdd,vss))/0.02))
+ +16*0.5*(1+tanh((V(d4,vss)-0.5*V(vdd,vss))/0.02))
+ +32*0.5*(1+tanh((V(d5,vss)-0.5*V(vdd,vss))/0.02))
Bgc gc vss V=0.5*(1+tanh((V(g0,vss)-0.5*V(vdd,vss))/0.02))
+ +2*0.5*(1+tanh((V(g1,vss)-0.5*V(vdd,vss))/0.02))
+ +4*0.5*(1+tanh((V(g2,vss)-0.5*V(vdd,vss))/0.02))
+ +8*0.5*(1+tanh((V(g3,vss)-0.5*V(vdd,vss))/0.02))
+ +16*0.5*(1+tanh((V(g4,vss)-0.5*V(vdd,vss))/0.02))
+ +32*0.5*(1+tanh((V(g5,vss)-0.5*V(vdd,vss))/0.02))
* DAC current into a during the pulse (soft compliance near both rails)
Bdac vss a I=(V(code,vss)-32)*0.078125*I(Vsen)*(0.5+1.5*V(gc,vss)/63)*V(ps,vss)
+ *tanh(max(V(vdd,a),0)/0.05)*tanh(max(V(a,vss),0)/0.05)
.ends cdac
