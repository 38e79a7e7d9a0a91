* pfd_b -- behavioural tri-state phase-frequency detector, port list of pfd.
* Used only by benches.
* Two flops with D = 1: ref's rising edge sets up, fb's sets dn; up and dn
* together reset both after 150 ps (the reset path's delay against dead
* zone), so both pulse for 150 ps plus the flop delay at zero phase error.
* up high means fb is late.  20 ps clock-to-output, CMOS outputs, 30 ps edges.
* off high holds both flops reset (up and dn low), as the pfd leaf does with preset.

.subckt pfd_b vdd vss ref fb up upb dn dnb off
Ain  [ref fb off] [dref dfb doff] pfd_in
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Ahi  dhi pfd_hi
.model pfd_hi d_pullup
Aup  dhi dref NULL drst dup dupb pfd_ff
Adn  dhi dfb  NULL drst ddn ddnb pfd_ff
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0
+                   rise_delay=1e-12 fall_delay=1e-12)
Aand [dup ddn] dand pfd_rst
.model pfd_rst d_and(rise_delay=150e-12 fall_delay=1e-12)
Arst [dand doff] drst pfd_or
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                         t_rise=30e-12 t_fall=30e-12)
.ends pfd_b
