* dtc_b -- behavioural digital-to-time converter, port list of dtc.
* Used only by benches.
*
*   t(out rise) = t(in rise) + t0 + code * fs / 256,   code taken at in's rise
*
* A binary delay line of exact digital delays: stage i passes the edge
* straight or through a delay of 2^i * fs/256, chosen by code bit i (LSB
* first).  The code is held in latches that close on in's rising edge and
* open only when in has been low for t0 + fs + 0.3 ns (1.15 ns), after the
* falling edge has left every path of the line, so that a code written after
* fb's edge (DR-3) never steps an edge in flight nor makes a glitch.  The
* fixed part (t0, 2 ps a stage for the select gates, the bridges) is the
* offset; the law is exactly linear, no INL.  rtrim is ignored (full scale
* fs, default 600 ps).  ib sinks the bias current into 30 kohm.  Output CMOS,
* 30 ps edges.

.subckt dtc_b vdd vss in out code7 code6 code5 code4 code3 code2 code1 code0
+ rtrim2 rtrim1 rtrim0 ib fs=600e-12 t0=250e-12
Ain  [in code7 code6 code5 code4 code3 code2 code1 code0]
+    [din dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] dtc_in
.model dtc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* code latches: transparent only while in, and in delayed past the longest
* delay of the line (t0 + fs, plus 0.3 ns), are low
Ainl din dinl dtc_dopen
.model dtc_dopen d_buffer(rise_delay={t0+fs+300e-12} fall_delay={t0+fs+300e-12})
Aen  [din dinl] den dtc_nor
.model dtc_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
Al0  dc0 den NULL NULL b0 nb0 dtc_lat
Al1  dc1 den NULL NULL b1 nb1 dtc_lat
Al2  dc2 den NULL NULL b2 nb2 dtc_lat
Al3  dc3 den NULL NULL b3 nb3 dtc_lat
Al4  dc4 den NULL NULL b4 nb4 dtc_lat
Al5  dc5 den NULL NULL b5 nb5 dtc_lat
Al6  dc6 den NULL NULL b6 nb6 dtc_lat
Al7  dc7 den NULL NULL b7 nb7 dtc_lat
.model dtc_lat d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12
+                       reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
* fixed part of the delay
At0  din s0 dtc_t0
.model dtc_t0 d_buffer(rise_delay={t0} fall_delay={t0})
* stage i: s(i+1) = bit i ? s(i) delayed by 2^i LSB : s(i)
Ad0  s0 t0d dtc_w0
Ad1  s1 t1d dtc_w1
Ad2  s2 t2d dtc_w2
Ad3  s3 t3d dtc_w3
Ad4  s4 t4d dtc_w4
Ad5  s5 t5d dtc_w5
Ad6  s6 t6d dtc_w6
Ad7  s7 t7d dtc_w7
.model dtc_w0 d_buffer(rise_delay={1*fs/256}   fall_delay={1*fs/256})
.model dtc_w1 d_buffer(rise_delay={2*fs/256}   fall_delay={2*fs/256})
.model dtc_w2 d_buffer(rise_delay={4*fs/256}   fall_delay={4*fs/256})
.model dtc_w3 d_buffer(rise_delay={8*fs/256}   fall_delay={8*fs/256})
.model dtc_w4 d_buffer(rise_delay={16*fs/256}  fall_delay={16*fs/256})
.model dtc_w5 d_buffer(rise_delay={32*fs/256}  fall_delay={32*fs/256})
.model dtc_w6 d_buffer(rise_delay={64*fs/256}  fall_delay={64*fs/256})
.model dtc_w7 d_buffer(rise_delay={128*fs/256} fall_delay={128*fs/256})
Aa0  [s0 nb0] p0 dtc_and
Ab0  [t0d b0] q0 dtc_and
Ao0  [p0 q0]  s1 dtc_or
Aa1  [s1 nb1] p1 dtc_and
Ab1  [t1d b1] q1 dtc_and
Ao1  [p1 q1]  s2 dtc_or
Aa2  [s2 nb2] p2 dtc_and
Ab2  [t2d b2] q2 dtc_and
Ao2  [p2 q2]  s3 dtc_or
Aa3  [s3 nb3] p3 dtc_and
Ab3  [t3d b3] q3 dtc_and
Ao3  [p3 q3]  s4 dtc_or
Aa4  [s4 nb4] p4 dtc_and
Ab4  [t4d b4] q4 dtc_and
Ao4  [p4 q4]  s5 dtc_or
Aa5  [s5 nb5] p5 dtc_and
Ab5  [t5d b5] q5 dtc_and
Ao5  [p5 q5]  s6 dtc_or
Aa6  [s6 nb6] p6 dtc_and
Ab6  [t6d b6] q6 dtc_and
Ao6  [p6 q6]  s7 dtc_or
Aa7  [s7 nb7] p7 dtc_and
Ab7  [t7d b7] q7 dtc_and
Ao7  [p7 q7]  s8 dtc_or
.model dtc_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dtc_or  d_or(rise_delay=1e-12 fall_delay=1e-12)
Aout [s8] [out] dtc_out
.model dtc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                         t_rise=30e-12 t_fall=30e-12)
Rib  ib vss 30k
.ends dtc_b
