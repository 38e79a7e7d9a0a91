* presc23_b -- behavioural 2/3 prescaler, port list of presc23.
* Used only by benches.
*
* Two flops on ck's rising edge, A (the output) and B (the swallowed cycle):
*   A' = not (A or B)          B' = A and mc
* mc low: A toggles, /2.  mc high: after A's high cycle B takes one more low
* cycle, /3.  mc is sampled on the ck edge one period after out rises, so the
* counter must set it within one ck period of out's rising edge.
* out is high for one ck period.  30 ps clock-to-output, 30 ps edges, CMOS.

.subckt presc23_b vdd vss ck mc out
Ain  [ck mc] [dck dmc] presc23_in
.model presc23_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Anor [da db] dna presc23_nor
.model presc23_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
Aand [da dmc] dnb presc23_and
.model presc23_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Aa   dna dck NULL NULL da NULL presc23_ff
Ab   dnb dck NULL NULL db NULL presc23_ff
.model presc23_ff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0
+                       rise_delay=1e-12 fall_delay=1e-12)
Aout [da] [out] presc23_out
.model presc23_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=30e-12 t_fall=30e-12)
.ends presc23_b
