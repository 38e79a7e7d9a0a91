* lobuf_b -- behavioural CML-to-CMOS LO buffer, port list of lobuf.
* Used only by benches.
* out = vdd when inp > inn, else 0; 40 ps input-to-output, 30 ps edges.
* The output is an ideal ramp: the load (100 fF of mixer, or the prescaler)
* does not slow it.  Supply current is not modelled.

.subckt lobuf_b vdd vss inp inn out
Ain  [%vd(inp inn)] [din] lobuf_in
.model lobuf_in adc_bridge(in_low=0 in_high=0 rise_delay=40e-12 fall_delay=40e-12)
Aout [din] [out] lobuf_out
.model lobuf_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=30e-12 t_fall=30e-12)
.ends lobuf_b
