* vco bench: start-up of the oscillator's tail behind its gate filter (vco_core: RF1-RF4, CF and
* the self-timed bypass). The 20 uA into ib steps up at 10 ns, as the bias block's output does
* once enabled; band 8, vctrl 0.9 V. The tank is shorted (xp, xn and p on one node, as the coil
* is at DC), so the core cannot oscillate and the run measures the bias path alone; the tail's
* current is the pair's, through Vt. Runs from the same run folder as vco_ramp.sp.
* Figures (bench/vco.py reads them):
*   START_OP  the tail current at the operating point with ib on (the settled value)
*   start.txt the transient: time, tail current, v(ibf), v(byp), v(rdy) (the core's ready port,
*             into 2 fF, about the kit gate pll_top hangs on it); vco.py finds when the tail comes
*             within 0.1 % of START_OP for good, when the bypass opens and when the port rises
.include vco_models.spice
.include vco_cells.spice
Vdd vdd 0 {vdd}
Vc vctrl 0 0.9
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
* dc 20 uA for the operating point; the transient starts from ib off (its value at time 0)
Ib vdd ib dc 20u pwl(0 0 10n 0 11n 20u)
Vt c cx 0
Xcore vdd 0 cx cx c vctrl b3 b2 b1 b0 ib rdy vco_core
Crdy rdy 0 2f
.option method=trap
.control
set num_threads=1
set wr_singlescale
op
let it0 = i(vt)
echo START_OP $&it0
tran 5n 30u 0 5n
wrdata start.txt i(vt) v(xcore.ibf) v(xcore.byp) v(rdy)
echo START_DONE
.endc
.end
