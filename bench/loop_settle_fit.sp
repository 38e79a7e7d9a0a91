* settling run, fit of the oscillator and divider chain at this corner (bench/loop_settle.py)
* The IP's front end on transistors, wired as spice/pll_top.spice wires it: the bias block,
* the oscillator (core + coil) in the settling run's band, div2, the six LO buffers (four into
* 100 fF of mixer load, the prescaler feed, the dummy), presc23 and pscnt dividing by 15
* (mod = 1), and the DTC as div's load (mid code, the run's range trim).
* First the vctrl input's small-signal capacitance at the operating point (vctrl = lvl3, the
* preset; the tank at rest: a reduction, stated), from the imaginary part of the source's
* current at 10 MHz: the oscillator's load on the filter.
* Then vctrl is a staircase: lvl0 while a 100 ps kick starts the tank (tstart, long enough for
* most of the start-up drift to fade; not used in the fit), then lvl1 ... lvl5, each held thold;
* bench/loop_settle.py takes the LO frequency of each level from 15 consecutive periods
* of the feed buffer (one whole division, so the prescaler's load pattern averages out) from
* 2.5 ns after the level's start (the tuning network settles within 1 ns), fits f_LO(vctrl),
* and reads div's edge delay after the LO edge, its rise and fall times and its high time, and
* the LO cycles a division holds (15, a check).
* Runs as it stands from a run folder holding header.spice (the corner's models, .param vdd),
* cells.spice (the netlisted leaves), settle_par.spice (the parameters below) and spice/.
* Bounded by simulated time; trap with steps of 5.5 ps, 50 a cycle at 3.6 GHz.
.include settle_par.spice
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
* staircase timing (bench/loop_settle.py reads these two): tstart for the tank's start-up,
* thold a level (2.5 ns of settling, then 9.5 ns that hold 16 LO edges down to 1.7 GHz)
.param tstart=30n thold=12n
Vdd  vdd 0 {vdd}
Ven  en 0 {vdd}
Vc   vctrl 0 dc {lvl3} ac 1 pwl(0 {lvl0} {tstart} {lvl0} {tstart+20p} {lvl1} {tstart+thold} {lvl1}
+    {tstart+thold+20p} {lvl2} {tstart+2*thold} {lvl2} {tstart+2*thold+20p} {lvl3}
+    {tstart+3*thold} {lvl3} {tstart+3*thold+20p} {lvl4} {tstart+4*thold} {lvl4}
+    {tstart+4*thold+20p} {lvl5})
Vb3  band3 0 {b3*vdd}
Vb2  band2 0 {b2*vdd}
Vb1  band1 0 {b1*vdd}
Vb0  band0 0 {b0*vdd}
Vm1  mod1 0 0
Vm0  mod0 0 {vdd}
Vrt2 rtrim2 0 {rt2*vdd}
Vrt1 rtrim1 0 {rt1*vdd}
Vrt0 rtrim0 0 {rt0*vdd}
Vc7  code7 0 {vdd}
Vc6  code6 0 0
Vc5  code5 0 0
Vc4  code4 0 0
Vc3  code3 0 0
Vc2  code2 0 0
Vc1  code1 0 0
Vc0  code0 0 0
* as in pll_top: ib0 -> oscillator, ib1 -> divide-by-2, ib2 -> DTC; the pump's ib3 into 30 kohm
Xbias vdd 0 en ib_vco ib_div ib_dtc ib_cp vmid bias
Rcp  ib_cp 0 30k
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib_vco vco_ready vco
Xdiv2 vdd 0 xp xn ip in qp qn ib_div div2
Xbip vdd 0 ip in lo_ip lobuf
Xbin vdd 0 in ip lo_in lobuf
Xbqp vdd 0 qp qn lo_qp lobuf
Xbqn vdd 0 qn qp lo_qn lobuf
Xbfd vdd 0 ip in ick lobuf
Xbdm vdd 0 qn qp qdum lobuf
Cip  lo_ip 0 100f
Cin  lo_in 0 100f
Cqp  lo_qp 0 100f
Cqn  lo_qn 0 100f
Xpre vdd 0 ick mc pout presc23
Xcnt vdd 0 ick pout mod1 mod0 mc div pscnt
Xdtc vdd 0 div fb code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib_dtc dtc_ready dtc
Ik   0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 1 10meg 10meg
let cin = -imag(i(vc)) / (2 * pi * 1e7)
echo "CIN $&cin"
tran 5.5p 90n 0 5.5p
wrdata fit.dat v(ick) v(div) v(vctrl)
echo "FIT_DONE"
.endc
.end
