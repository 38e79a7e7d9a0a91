* pscnt_b -- behavioural program/swallow counter, P = 7, S = mod, port list
* of pscnt.  Used only by benches.
*
* Seven prescaler cycles (ckin) a division, counted by a one-hot ring
* q0..q6; S of them are stretched to 3 ck periods by mc, so the I clock (ck)
* is divided by 2 P + S = 14 + S.
*   mc  = q6 and S >= 1, or q5 and S = 2      (the last S cycles swallow)
*   S   = mod, loaded when q4 rises: 4 prescaler cycles (>= 8 ck periods)
*         after the cycle start, >= 7 ck periods (3.8 ns at 1.84 GHz) after
*         div's rising edge, so mod written within 2 ns of fb is taken and
*         sets the division that ends at the next div rising edge.
*   div = tc retimed by a flop on ck, tc = q0 or q1 or q2: div rises one ck
*         period after the prescaler edge that starts q0, high for 6 ck
*         periods (>= 3.2 ns), low for 8 to 10 (>= 4.3 ns).
* 30 ps clock-to-output, 30 ps edges, CMOS outputs.  mod = 3 is not used.

.subckt pscnt_b vdd vss ck ckin mod1 mod0 mc div
Ain  [ck ckin mod1 mod0] [dck dcki dm1 dm0] pscnt_in
.model pscnt_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* one-hot ring, q6 set at start: the first prescaler edge starts a whole
* division (q0)
Aq0  dq6 dcki NULL NULL dq0 NULL pscnt_ff0
Aq1  dq0 dcki NULL NULL dq1 NULL pscnt_ff0
Aq2  dq1 dcki NULL NULL dq2 NULL pscnt_ff0
Aq3  dq2 dcki NULL NULL dq3 NULL pscnt_ff0
Aq4  dq3 dcki NULL NULL dq4 NULL pscnt_ff0
Aq5  dq4 dcki NULL NULL dq5 NULL pscnt_ff0
Aq6  dq5 dcki NULL NULL dq6 NULL pscnt_ff1
.model pscnt_ff1 d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=1
+                      rise_delay=1e-12 fall_delay=1e-12)
.model pscnt_ff0 d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0
+                      rise_delay=1e-12 fall_delay=1e-12)
* swallow count, loaded once a division
As1  dm1 dq4 NULL NULL ds1 NULL pscnt_ff0
As0  dm0 dq4 NULL NULL ds0 NULL pscnt_ff0
Asa  [ds1 ds0] dsany pscnt_or
Am6  [dsany dq6] dmc6 pscnt_and
Am5  [ds1 dq5] dmc5 pscnt_and
Amc  [dmc6 dmc5] dmc pscnt_or
* terminal count and retiming on ck
Atc  [dq0 dq1 dq2] dtc pscnt_or
Adiv dtc dck NULL NULL ddiv NULL pscnt_ff0
.model pscnt_or  d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pscnt_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Aout [dmc ddiv] [mc div] pscnt_out
.model pscnt_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=30e-12 t_fall=30e-12)
.ends pscnt_b
