* saff_b -- behavioural sign flop, port list of saff.  Used only by benches.
* On ck's (fb's) rising edge, sign = 1 when d (ref) is already high, that is
* when ref's edge came first (fb late).  Ideal: no offset, no metastability;
* trim is ignored.  30 ps clock-to-output, CMOS output.

.subckt saff_b vdd vss ck d trim3 trim2 trim1 trim0 sign
Ain  [ck d] [dck dd] saff_in
.model saff_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Aff  dd dck NULL NULL ds NULL saff_ff
.model saff_ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0
+                    rise_delay=1e-12 fall_delay=1e-12)
Aout [ds] [sign] saff_out
.model saff_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                          t_rise=30e-12 t_fall=30e-12)
.ends saff_b
