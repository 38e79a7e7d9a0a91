* vco bench: start-up of the oscillator's tail behind its gate filter (vco_core: RF1-RF4, CF and
* the self-timed bypass). The core's ib comes from the bias block as pll_top wires it (ib0; ib1,
* ib2 and ib3 into 0.6 V, the users' diode-connected nfets; the bias on its own supply). The
* supply is up from the start and en rises at 10 ns, as the sequencer raises it; band 8, vctrl
* 0.9 V. The tank is shorted (xp, xn and p on one node, as the coil is at DC), so the core cannot
* oscillate and the run measures the bias path alone; the tail's current is the pair's, through
* Vt. Runs from the same run folder as vco_ramp.sp.
* Timing: bench/vco.py counts every time from the bias current's arrival, the instant the current
* into the core's ib pin (Vib) first reaches half its value at the operating point with en high.
* Figures (bench/vco.py reads them):
*   START_OP  the tail current and the current into ib at the operating point with en high (the
*             settled values)
*   start.txt the transient: time, tail current, v(ibf), v(byp), v(rdy) (the core's ready port,
*             into 2 fF, about the kit gate pll_top hangs on it), current into ib; vco.py finds
*             when ib arrives, when the tail comes within 0.1 % of START_OP for good, when the
*             bypass opens and when the port rises
.include vco_models.spice
.include vco_cells.spice
Vdd vdd 0 {vdd}
Vc vctrl 0 0.9
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
* en high (dc) for the operating point; the transient starts from en low (its value at time 0)
Vbias vddb 0 {vdd}
Ven en 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Xbias vddb 0 en ibo ib_div ib_dtc ib_cp vmid bias
Vl1 ib_div 0 0.6
Vl2 ib_dtc 0 0.6
Vl3 ib_cp 0 0.6
Vib ibo ib 0
Vt c cx 0
Xcore vdd 0 cx cx c vctrl b3 b2 b1 b0 ib rdy vco_core
Crdy rdy 0 2f
.option method=trap
.control
set num_threads=1
set wr_singlescale
op
let it0 = i(vt)
let ib0 = i(vib)
echo START_OP $&it0 $&ib0
tran 5n 30u 0 5n
wrdata start.txt i(vt) v(xcore.ibf) v(xcore.byp) v(rdy) i(vib)
echo START_DONE
.endc
.end
