* loop bench deck: the whole analog IP on transistors (spice/pll_top.spice, every leaf as netlisted)
* with the fb-domain logic (rtl/tt_fb.sv, LMS off, bench/tt_fb_cosim.sv) through d_cosim, clocked
* by fb. One deck for the loop bench's three transistor uses, set by the parameters that
* bench/loop.py writes into loop_tr.inc (the corner's models, the leaves, and .param lines):
*   band preset   vctrl held at vc to the end (trel >= tstop), no reference (tref0 past tstop):
*                 the LO frequency of the IP as built, from 16 LO periods after tlo;
*   grid run      the same up to trel: the fb edges that the closed run will have, on which
*                 bench/loop.py places the reference;
*   closed run    vctrl, the pump node and C1 held at vc until trel, then released; the reference
*                 (ideal 120 MHz) on that grid, leading fb by a stated offset: ten reference
*                 cycles on transistors, started in lock.
* The run starts from ngspice's operating point with the hold switches closed (vctrl, the pump
* node and C1 at vc, as the preset leaves the filter) and a 1 GOhm shunt from every node to ground
* (rshunt): the dynamic flops and the nodes behind open switches have no DC path of their own, so
* without it Newton, gmin and source stepping fail and the transient fallback takes 40 CPU-s at tt
* and stalls at ss and ff (doc/notes/loop-op-floating-nodes.md). 1 GOhm leaks 1.8 nA at most:
* 0.04 ps of static phase offset against the pump's 190 uA, and microseconds of droop on a
* dynamic node of a few fF, against nanosecond clock periods. One node is far weaker than that:
* the DTC's bias filter (tens of MOhm, time constant near 100 us), which the shunt would pull
* 50-140 mV low; .ic holds it through the operating point at its DC value, measured without a
* shunt by bench/loop_dtc.sp on the same bias block, and it keeps that value through the run.
* A current kick starts the tank.
* Runs as it stands from a folder holding loop_tr.inc and tt_fb_cosim.vvp, with the project's
* root on the sourcepath (signoff's .spiceinit sets it; bench/loop.py writes one for a run by hand).
.include loop_tr.inc
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_top.spice
.options method=trap rshunt=1e9

* supply and en at vdd; preset low (the hold switches below stand for it)
Vdd   vdd 0 {vdd}
Een   en 0 vdd 0 1
Vpre  preset 0 0

* band, pump trim (mid code 8), range trim, sign-flop trim (mid code 8): levels follow vdd
Eb3   band3 0 vdd 0 {b3}
Eb2   band2 0 vdd 0 {b2}
Eb1   band1 0 vdd 0 {b1}
Eb0   band0 0 vdd 0 {b0}
Eic3  icp3 0 vdd 0 1
Eic2  icp2 0 vdd 0 0
Eic1  icp1 0 vdd 0 0
Eic0  icp0 0 vdd 0 0
Ert2  rtrim2 0 vdd 0 {r2}
Ert1  rtrim1 0 vdd 0 {r1}
Ert0  rtrim0 0 vdd 0 {r0}
Etr3  trim3 0 vdd 0 1
Etr2  trim2 0 vdd 0 0
Etr1  trim1 0 vdd 0 0
Etr0  trim0 0 vdd 0 0

Xtop  vdd 0 ref en preset lo_ip lo_in lo_qp lo_qn
+     band3 band2 band1 band0 icp3 icp2 icp1 icp0 rtrim2 rtrim1 rtrim0 trim3 trim2 trim1 trim0
+     code7 code6 code5 code4 code3 code2 code1 code0 mod1 mod0 fb sign vctrl
+     0 0 ref_d fb_d ready pll_top
* pre_lvl tied low (level 0, the filter's own preset; preset is low here); ref_d and fb_d, the lock
* detector's delay lines, unloaded (the ref-domain logic is not in this deck)
* the mixers' load on each LO output
Cip   lo_ip 0 100f
Cin   lo_in 0 100f
Cqp   lo_qp 0 100f
Cqn   lo_qn 0 100f

* the lock state held until trel: vctrl, the pump node and C1 at vc through 1 Ohm switches
* (the pump's pulses while the IP starts go into the holding source), then 1 TOhm
Vhold vhold 0 {vc}
Vhctl hctl 0 PWL(0 1 {trel} 1 {trel+10p} 0)
.model swh sw vt=0.5 vh=0 ron=1 roff=1e12
Shv   vctrl vhold hctl 0 swh
Shp   xtop.cpout vhold hctl 0 swh
Shc   xtop.xlpf.nc1 vhold hctl 0 swh

* reference: ideal 120 MHz, 20 ps edges, first rising edge starting at tref0
Vref  ref 0 PULSE(0 {vdd} {tref0} 20p 20p {tref/2-20p} {tref})

* fb-domain logic through d_cosim; reset from 0.1 to 0.3 ns, before the first fb edge.
* Inputs: clk rst_n sign nint[4:0] frac[15:0] gain_preset[11:0] rtrim_preset[2:0]; the words
* are the .param bits n4..n0, f15..f0, g11..g0, r2..r0 of loop_tr.inc, bridged as levels.
Vrst  rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})
Aacb  [fb rst_n sign] [dfb drst dsign] acc_in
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
Enw4 nw4 0 vdd 0 {n4}
Enw3 nw3 0 vdd 0 {n3}
Enw2 nw2 0 vdd 0 {n2}
Enw1 nw1 0 vdd 0 {n1}
Enw0 nw0 0 vdd 0 {n0}
Efw15 fw15 0 vdd 0 {f15}
Efw14 fw14 0 vdd 0 {f14}
Efw13 fw13 0 vdd 0 {f13}
Efw12 fw12 0 vdd 0 {f12}
Efw11 fw11 0 vdd 0 {f11}
Efw10 fw10 0 vdd 0 {f10}
Efw9  fw9 0 vdd 0 {f9}
Efw8  fw8 0 vdd 0 {f8}
Efw7  fw7 0 vdd 0 {f7}
Efw6  fw6 0 vdd 0 {f6}
Efw5  fw5 0 vdd 0 {f5}
Efw4  fw4 0 vdd 0 {f4}
Efw3  fw3 0 vdd 0 {f3}
Efw2  fw2 0 vdd 0 {f2}
Efw1  fw1 0 vdd 0 {f1}
Efw0  fw0 0 vdd 0 {f0}
Egw11 gw11 0 vdd 0 {g11}
Egw10 gw10 0 vdd 0 {g10}
Egw9  gw9 0 vdd 0 {g9}
Egw8  gw8 0 vdd 0 {g8}
Egw7  gw7 0 vdd 0 {g7}
Egw6  gw6 0 vdd 0 {g6}
Egw5  gw5 0 vdd 0 {g5}
Egw4  gw4 0 vdd 0 {g4}
Egw3  gw3 0 vdd 0 {g3}
Egw2  gw2 0 vdd 0 {g2}
Egw1  gw1 0 vdd 0 {g1}
Egw0  gw0 0 vdd 0 {g0}
Aw    [nw4 nw3 nw2 nw1 nw0 fw15 fw14 fw13 fw12 fw11 fw10 fw9 fw8 fw7 fw6 fw5 fw4 fw3 fw2 fw1 fw0
+      gw11 gw10 gw9 gw8 gw7 gw6 gw5 gw4 gw3 gw2 gw1 gw0 rtrim2 rtrim1 rtrim0]
+     [dn4 dn3 dn2 dn1 dn0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+      dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 dr2 dr1 dr0] acc_in
.model acc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Aacc  [dfbp drst dsign dn4 dn3 dn2 dn1 dn0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4
+      df3 df2 df1 df0 dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 dr2 dr1 dr0]
+     [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 drt2 drt1 drt0] acc_rtl
* outputs 1.5 ns after fb's edge: the logic's clock-to-mod at the block contract's limit
* (tanktune design flow, "Electrical contract between blocks": pscnt samples mod at least 3.5 ns
* after div, fb follows div by up to 1.93 ns at code 255 at ss, so mod and code may take 1.5 ns),
* not the flops' own 0.3 ns, so the count shows the contract holds; with the LMS off the logic's
* rtrim is its preset, which Ert* drive
.model acc_rtl d_cosim simulation="ivlng" sim_args=["tt_fb_cosim.vvp"] delay=1.5e-9
Aaco  [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+     [mod1 mod0 code7 code6 code5 code4 code3 code2 code1 code0] acc_out
.model acc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* the DTC's bias filter at its DC value (held through the operating point only; no uic)
.ic v(xtop.xdtc.ibm1)={vibm1} v(xtop.xdtc.ibm2)={vibm2} v(xtop.xdtc.ibm3)={vibm3} v(xtop.xdtc.ibf)={vibf}
* and the oscillator's tail gate filter (bench/loop_vco_op.sp), which rshunt would pull low
.ic v(xtop.xvco.xcore.rf1)={ovrf1} v(xtop.xvco.xcore.rf2)={ovrf2} v(xtop.xvco.xcore.rf3)={ovrf3}
+   v(xtop.xvco.xcore.ibf)={ovibf}

* the tank's start: a 100 fC kick into one side at 0.2 ns, as noise starts a
* real tank (the symmetric circuit has no other asymmetry large enough to start it)
Ikick 0 xtop.xp PULSE(0 1m 0.2n 20p 20p 80p 1)

* trap, largest step 5.5 ps: 50 a cycle at 3.64 GHz
.csparam tstop={tstop}
.csparam tlo={tlo}
.csparam vhalf={vdd/2}
.save v(ref) v(fb) v(lo_ip) v(vctrl) v(xtop.div) v(xtop.xlpf.nc1) v(mod1) v(mod0)
.tran 5.5p {tstop} 0 5.5p
.control
set num_threads=1
run
* each measure preset to an impossible value: a failed meas keeps its old one
let t1 = -1
let t17 = -1
meas tran t1 when v(lo_ip)=$&vhalf rise=1 from=$&tlo
meas tran t17 when v(lo_ip)=$&vhalf rise=17 from=$&tlo
echo RESULT_LO $&t1 $&t17
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_tr.dat v(ref) v(fb) v(lo_ip) v(vctrl) v(xtop.div) v(xtop.xlpf.nc1) v(mod1) v(mod0)
quit
.endc
.end
