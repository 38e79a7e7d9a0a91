* vcodiv_b -- oscillator, divide-by-2 and 2/3 prescaler with counter as one behavioural block
* with no carrier: the divider's edges come from an integrated phase. Used by the settling run
* of the two-run form (bench/loop_settle.sp); its parameters are fitted at the run's corner to
* the transistor front end (bench/loop_settle_fit.sp) by bench/loop_settle.py.
*
*   theta(t) = fch * t + theta0 + q(t),   q(t) = integral of (f_LO(vctrl) - fch) dt   (LO cycles)
*   f_LO(v)  = fch + fdev(v), fdev a .func the run's include defines (the fitted band)
*   div rises where theta crosses nxt + dly while arm is high, over an edge of w LO cycles,
*   and stays high for the measured high time (pulse); nxt, arm and pulse come from
*   bench/behav/divchain_cosim.sv (in the deck's d_cosim instance, its times set in the include
*   measured times), through the digital ports: dhit out (div above vdd/2), dpl (pulse), dam
*   (arm) and dn13..dn0 (nxt) in; nxt moves on by 14 + mod LO cycles, mod sampled as the
*   counter does.
*
* Only the deviation from fch is integrated (on Cq, 1 V = 1 LO cycle, 1 nA per Hz), so the
* integrated value stays near the phase error, small against the tolerance; fch * t is exact.
* The time step follows the divider's edges and what the transistor blocks need: there is no
* 3.6 GHz waveform (known-here, "ngspice": a carrier at a 4 ps step costs ~2000 CPU s/us).
*
* Parameters: fch (Hz), theta0 (cycles at t = 0), dly (LO cycles from the LO edge that ends a
* division to div's mid-edge), w (LO cycles, div's rise 0-100 %), tfall (s, div's fall 0-100 %),
* cload (F, the oscillator's vctrl input, measured). vdd is the deck's.
* Supply current is not modelled.

.subckt vcodiv_b vdd vss vctrl dhit dpl dam dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0 div
+ fch=1.776e9 theta0=0 dly=0 w=0.05 tfall=40e-12 cload=14e-15
* the oscillator's vctrl load, as measured on the transistor oscillator in the fitted band
Cl   vctrl vss {cload}
* phase deviation q, LO cycles; integration starts after the operating point
Bq   vss q I = (time > 0) ? 1e-9*fdev(v(vctrl,vss)) : 0
Cq   q vss 1n
Rq   q vss 1e12
* the digital half (bench/behav/divchain_cosim.sv, inside the deck's one d_cosim instance):
* dhit out; nxt (14 bits), arm and pulse in, bridged to 0/1 V nodes
Ahit [diva_s] [dhit] vcodiv_hit
.model vcodiv_hit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Anx  [dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+    [n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] vcodiv_nxt
.model vcodiv_nxt dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
Aam  [dam] [am] vcodiv_arm
.model vcodiv_arm dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20e-12 t_fall=20e-12)
* pulse rises fast (div is already past mid-edge when it is seen), falls as div does
Apl  [dpl] [pl] vcodiv_pl
.model vcodiv_pl dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall={tfall})
Bnx  nxt vss V = v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4) + 32*v(n5) + 64*v(n6)
+    + 128*v(n7) + 256*v(n8) + 512*v(n9) + 1024*v(n10) + 2048*v(n11) + 4096*v(n12)
+    + 8192*v(n13)
* div: the crossing ramp while armed, or the pulse
Bdiv div vss V = {vdd} * max(v(pl), v(am) * min(max(
+    ({fch}*time + {theta0} + v(q) - v(nxt) - {dly}) / {w} + 0.5, 0), 1))
* the hit is seen on a copy, so the DTC's input alone loads div
Bdvs diva_s vss V = v(div)
.ends vcodiv_b
