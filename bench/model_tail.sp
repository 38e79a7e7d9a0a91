* model bench: the two start-up timers that pll_top's ready ANDs, from enable: the oscillator
* tail's, on the core as simulated everywhere (the extracted vco_core when its layout key is set),
* and the DTC's. The bias leaf with en rising at 10 ns, its ib0 into the core's ib and its ib2 into
* the dtc leaf as in pll_top (in held low, code 0, rtrim 4), the other outputs into 0.6 V (the
* users' diode level). The DTC's own start (its ramp current within 1 %) is bench/model_start.sp's.
* The tail sits behind its gate filter (RF1-RF4, CF) with the self-timed start-up bypass and its
* dummy; its opening is the core's start-up timer, one of the two that pll_top's ready ANDs.
* The tank is shorted (xp, xn and p on one node, as the coil is at DC, as bench/vco_start.sp
* does), so the core cannot oscillate and the run sees the bias path alone; the tail's current is
* the pair's, through Vt. Band 8, vctrl 0.9 V.
* Figures (bench/model.py reads them):
*   TAIL_OP   the tail current at the operating point with en high (the settled value)
*   tail.txt  the transient: time, tail current, v(xcore.byp), v(xdtc.byp); bench/model.py finds
*             when each bypass opens (byp through vdd/2, falling) and when the tail comes within
*             0.1 % of TAIL_OP for good, each from en; the tail is ready at the later of its two.
* 20 us, bounded by simulated time (the extracted tail is ready 3.5-4.0 us after its current
* appears at tt, ss and ff: the vco bench); a start slower than the run fails the bench.
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* dc: the enabled circuit (op); the transient: en low until 10 ns, then up in 1 ns
Ven en 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
Xbias vdd 0 en ib0 ib1 ib2 ib3 vmid bias
Vl1 ib1 0 0.6
Vl3 ib3 0 0.6
Vin in 0 0
Vcd code 0 0
Vr2 rtrim2 0 {vdd}
Vr0 rtrim0 0 0
Xdtc vdd 0 in out code code code code code code code code rtrim2 rtrim0 rtrim0 ib2 rdy_dtc dtc
Cload out 0 50f
Vc vctrl 0 0.9
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vt c cx 0
Xcore vdd 0 cx cx c vctrl b3 b2 b1 b0 ib0 rdy_core vco_core
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
set wr_singlescale
op
let it0 = i(vt)
echo "TAIL_OP $&it0"
tran 5n 20u 0 5n
wrdata tail.txt i(vt) v(xcore.byp) v(xdtc.byp)
echo "TAIL_DONE"
.endc
.end
