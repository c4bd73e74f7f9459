* div23 stand-in (behavioural, XSPICE digital): 2/3 divider cell, cells 2-4 of the chain.
* Two rising-edge D flops on clk: q (= out) and m (= modout).
*   q+ = NOR(q, m AND p)      m+ = q AND modin
* out is high for one clk period, then low for one, or for two when m AND p (the swallow):
* a cell divides by 3 once a division cycle when p = 1 and modin was high at the edge that
* ended its out-high period; modout is high for the clk period after that edge, which is one
* out period of the faster cell before it, so a chain of n cells divides by
* 2^n + sum p_i 2^(i-1) (cell 1 fastest). rst = 1 clears both flops (out and modout low);
* the first clk edge after release sets out.
* adc_bridge in at vdd/2, dac_bridge out 0..vdd above vss with 20 ps ramps; every delay set
* (clk to out about 3 ps + 10 ps to the half-swing of the ramp).
.subckt div23 clk modin p rst modout out vdd vss
Ain [%vd(clk vss) %vd(modin vss) %vd(p vss) %vd(rst vss)] [dclk dmodin dp drst] adc_d23
Amp [dm dp] dmp and_d23
Adq [dq dmp] ddq nor_d23
Adm [dq dmodin] ddm and_d23
* data, clk, set, reset, out, out_bar
Aq ddq dclk NULL drst dq NULL dff_d23
Am ddm dclk NULL drst dm NULL dff_d23
Aout [dm dq] [%vd(modout vss) %vd(out vss)] dac_d23
.model adc_d23 adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model and_d23 d_and(rise_delay=2p fall_delay=2p input_load=0)
.model nor_d23 d_nor(rise_delay=2p fall_delay=2p input_load=0)
.model dff_d23 d_dff(clk_delay=3p set_delay=3p reset_delay=3p rise_delay=1p fall_delay=1p ic=0)
.model dac_d23 dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=0
+ t_rise=20p t_fall=20p)
.ends div23
