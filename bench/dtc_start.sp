* dtc bench: start-up of the DTC's bias filter from the bias current's arrival (ready_ns)
* The DTC's ib comes from the bias block as pll_top wires it (ib2; ib0, ib1 and ib3 into 0.6 V,
* the users' diode-connected nfets; the bias on its own supply). The supply is up from the start
* and en rises at 10 ns, as the sequencer raises it (the bias's own start is the bias bench's).
* Timing: every time is counted from the bias current's arrival, the instant the current into
* the DTC's ib pin (Vib) first reaches half its final value (printed as ib_arrive_ns, from en's
* rise). The ramp mirror's gate ibf sits behind a ~1 MOhm, 14 pF filter; the start-up bypass
* ties it to the diode for about 2 us. Ready is the last time ibf is 0.2 mV from its final value
* (0.1 % of the ramp current, hence of the DTC's gain, at Vov ~0.35 V); the final value is ib's
* at the end (ibf equals it at DC: no current flows in the filter). in is held low (reset),
* codes 0, rtrim 4.
* Runs as it stands from a run folder that holds dtc_models.spice (the corner's models and
* .param vdd) and dtc_cells.spice (the netlisted leaves, dtc and bias), both written by
* bench/dtc.py.
* Printed: RESULT ready_ns, byp_off_ns (bypass switch gate through vdd/2), err_end_mv
* (|ibf - ib| at the end: must be under 0.1 mV, else the run did not reach ready), port_ready_ns
* (the leaf's ready port rising through vdd/2, the state pll_top combines into the IP's ready),
* rdy_end_v (the port's level at the end: it must stay high), ib_arrive_ns and ib_end_ua (the
* bias current into the pin at the end).
.include dtc_models.spice
.include dtc_cells.spice
.param eps=0.2m tstop=8u
.csparam tstop={tstop}
.csparam eps={eps}
.csparam vh={vdd/2}
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})
Xbias vddb 0 en ib_vco ib_div ibo ib_cp vmid bias
Vl0 ib_vco 0 0.6
Vl1 ib_div 0 0.6
Vl3 ib_cp 0 0.6
Vib ibo ib 0
Vin in 0 0
Vc7 code7 0 0
Vc6 code6 0 0
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vr2 rtrim2 0 {vdd}
Vr1 rtrim1 0 0
Vr0 rtrim0 0 0
Xdtc vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib rdy dtc
Crdy rdy 0 2f
Cload out 0 50f
.control
set num_threads=1
set ngbehavior=hsa
save v(ib) v(xdtc.ibf) v(xdtc.byp) v(rdy) i(vib)
tran 1n $&tstop 0 10n
let vfin = v(ib)[length(v(ib)) - 1]
let ibfin = i(vib)[length(v(ib)) - 1]
let ibhalf = ibfin / 2
let arr = -1
meas tran arr when i(vib)=$&ibhalf rise=1
let err = abs(v(xdtc.ibf) - vfin)
let err_end_mv = err[length(err) - 1] * 1e3
let ready = -1
let byp = -1
let rdyp = -1
meas tran ready when err=$&eps cross=last
meas tran byp when v(xdtc.byp)=$&vh fall=1
meas tran rdyp when v(rdy)=$&vh rise=1
let ready_ns = (ready - arr) * 1e9
let byp_off_ns = (byp - arr) * 1e9
let port_ready_ns = (rdyp - arr) * 1e9
let ib_arrive_ns = (arr - 10e-9) * 1e9
let ib_end_ua = ibfin * 1e6
let rdy_end_v = v(rdy)[length(v(rdy)) - 1]
echo RESULT ready_ns $&ready_ns
echo RESULT byp_off_ns $&byp_off_ns
echo RESULT err_end_mv $&err_end_mv
echo RESULT port_ready_ns $&port_ready_ns
echo RESULT rdy_end_v $&rdy_end_v
echo RESULT ib_arrive_ns $&ib_arrive_ns
echo RESULT ib_end_ua $&ib_end_ua
.endc
.end
