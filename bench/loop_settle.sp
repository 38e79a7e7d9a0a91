* settling run of the two-run form (tanktune specification, section The check): the closed loop
* with the oscillator and dividers behavioural (bench/behav/vcodiv.sp: divider edges from an
* integrated phase, no carrier), fitted at this corner by bench/loop_settle_fit.sp, and every
* other block on transistors: bias, DTC, detector, pump, filter and sign flop, wired as
* spice/pll_top.spice wires them; the fb-domain logic rtl/tt_fb.sv (LMS off) through d_cosim
* (bench/behav/settle_cosim.sv), clocked by fb.
*
* From the preset: vctrl, the pump node and C1 at vpre (.ic), the pump trim and the sign flop's
* trim at mid code 8, the DTC's range trim and gain word as given; the reference's first rising
* edge placed phase_ps ahead of the grid of fb edges (tdref, from the open-loop run of this same
* deck with rforce = 1 ohm holding vctrl at vpre). At tsw, after the loop has settled, the
* reference moves to a copy delayed by dstep (a phase step; tsw lies where both copies are low).
*
* Runs as it stands from a run folder holding header.spice (the corner's models, .param vdd),
* cells.spice (the netlisted leaves), behav/ (bench/behav) and settle_par.spice, which
* bench/loop_settle.py writes: the parameters below, the fitted .func fdev(v) and the d_cosim
* model settle_logic (the compiled logic with the channel's words and the divider's times).
* Bounded by simulated time (tstop) and by ngspice's own step limits; trap, largest step tmax.
.include settle_par.spice
.include header.spice
.include cells.spice
.include behav/vcodiv.sp
.param tref={1/120e6}
Vdd  vdd 0 {vdd}
Ven  en 0 {vdd}
Vpre preset 0 0
* pump trim and sign-flop trim at mid code (1000); DTC range trim as given
Vic3 icp3 0 {vdd}
Vic2 icp2 0 0
Vic1 icp1 0 0
Vic0 icp0 0 0
Vtr3 trim3 0 {vdd}
Vtr2 trim2 0 0
Vtr1 trim1 0 0
Vtr0 trim0 0 0
Vrt2 rtrim2 0 {rt2*vdd}
Vrt1 rtrim1 0 {rt1*vdd}
Vrt0 rtrim0 0 {rt0*vdd}

* bias as in pll_top: ib0 -> oscillator, ib1 -> divide-by-2 (both behavioural here: 30 kohm,
* about the 0.6 V of their diode-connected inputs), ib2 -> DTC, ib3 -> pump
Xbias vdd 0 en ib_vco ib_div ib_dtc ib_cp vmid bias
Rvco ib_vco 0 30k
Rdiv ib_div 0 30k
* oscillator, divide-by-2, prescaler and counter: behavioural, fitted (no carrier)
Xosc vdd 0 vctrl dhit dpl dam dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 div
+    vcodiv_b fch={fch} theta0={theta0} dly={dly} w={w} tfall={tfall} cload={cload}
* open-loop run only: rforce = 1 ohm holds vctrl at the preset (1 Tohm in the closed run)
Vfrc vfrc 0 {vpre}
Rfrc vctrl vfrc {rforce}
* transistor blocks
Xdtc vdd 0 div fb code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib_dtc dtc_ready dtc
Xpfd vdd 0 ref fb up upb dn dnb 0 pfd
Xcp  vdd 0 up upb dn dnb cpout icp3 icp2 icp1 icp0 ib_cp cp
Xlpf 0 cpout vctrl preset vmid lpf
Xsaff vdd 0 fb ref trim3 trim2 trim1 trim0 sign saff

* reference: ideal 120 MHz; before tsw the copy r1 (first rise at tdref), after it r2, dstep later
Vr1  r1 0 PULSE(0 {vdd} {tdref} 20p 20p {tref/2-20p} {tref})
Vr2  r2 0 PULSE(0 {vdd} {tdref+dstep} 20p 20p {tref/2-20p} {tref})
Bref ref 0 V = (time < {tsw}) ? v(r1) : v(r2)

* the logic (bench/behav/settle_cosim.sv: rtl/tt_fb.sv, LMS off, clocked by fb, and the
* divider's digital half) through one d_cosim; rst_n low from 0.1 to 0.3 ns, before the first
* fb edge; code leaves 0.3 ns after fb's edge (the flops' clock-to-output)
Vrst rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})
Aacb [fb rst_n sign] [dfb drst dsign] acc_in
.model acc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* accum's pipeline loads on fb edges while rst_n is low (rtl/accum.sv, "Registers"); the
* reset lies before the first fb edge, so the logic's clock is (fb AND rst_n) OR NOT rst_n:
* fb masked 1 ps after rst_n falls, high 5 ps after, so one rising edge in the reset
* whatever fb's level, and fb itself once rst_n is high
Aprg  [dfb drst] dfbg pre_and
.model pre_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Aprn  drst dnrst pre_inv
.model pre_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
Apre  [dfbg dnrst] dfbp pre_or
.model pre_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Alog [dfbp drst dsign dhit]
+    [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 drt2 drt1 drt0 dpl dam
+     dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] settle_logic
Acod [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [code7 code6 code5 code4 code3 code2 code1 code0] acc_out
.model acc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* the preset state; the operating point finds the rest
.ic v(vctrl)={vpre} v(cpout)={vpre} v(xlpf.nc1)={vpre}
.option method=trap
.save v(ref) v(fb) v(vctrl) v(div)
.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
* with XSPICE devices ngspice lowers trtol to 1; 3 keeps the DTC's edges within about 1 ps of a
* 5 ps, trtol 1 run at a third of its cost (doc/notes/loop-two-run-form.md)
set xtrtol=3
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata settle.dat v(ref) v(fb) v(vctrl) v(div)
echo "SETTLE_DONE"
.endc
.end
