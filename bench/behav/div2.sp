* div2_b -- behavioural divide-by-2 with I and Q outputs, port list of div2.
* Used only by benches.
*
* The clock is the differential tank voltage ckp - ckn, taken at its zero
* crossing.  I toggles on the clock's rising crossing (I <= not Q), Q on its
* falling crossing (Q <= I): I leads Q by a quarter of the output period.
* Outputs are CML-like: vdd - 0.05 V high, vdd - 0.65 V low (0.6 V swing per
* side, common mode vdd - 0.35 V), 25 ps edges, 20 ps clock-to-output.
* The crossing is seen at the first time point after it (XSPICE adc_bridge):
* up to one time step of timing error, the only jitter of this model.
* ib sinks the bias current into 30 kohm.

.subckt div2_b vdd vss ckp ckn ip in qp qn ib
Ack  [%vd(ckp ckn) %vd(ckn ckp)] [dck dckb] div2_ck
.model div2_ck adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
* master on the rising crossing, slave on the falling one
Ai   dqb dck  NULL NULL di  dib div2_ff
Aq   di  dckb NULL NULL dq  dqb div2_ff
.model div2_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0
+                    rise_delay=1e-12 fall_delay=1e-12)
Aout [di dib dq dqb] [ip in qp qn] div2_cml
.model div2_cml dac_bridge(out_low={vdd-0.65} out_high={vdd-0.05} out_undef={vdd-0.35}
+                          t_rise=25e-12 t_fall=25e-12)
Rib  ib vss 30k
.ends div2_b
