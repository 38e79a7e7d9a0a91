* model bench: start-up of the bias block and the DTC's bias from enable (the lock time's first part)
* bias leaf with the supply up and en rising at 10 ns (the sequencer's enable from reset); its ib2
* into the dtc leaf as in pll_top (in held low, code 0, rtrim 4), the other outputs into 0.6 V.
* The DTC's ramp current is seen by a replica of one unit of its mirror (nfet 1/1 um, as XMO's
* units) whose gate follows xdtc.ibf, the filtered mirror gate, and whose drain sits at 0.6 V.
* Figures (bench/model.py reads them):
*   IBF  the replica's current and the bias output current ib0 at DC with en high (the operating
*        point of the enabled circuit: the values a settled start reaches)
*   VMID the bias block's vmid (the filter's preset level) at DC with en high
*   then the transient from en low; bench/model.py finds in its written waveform
*   bias start: ib0 within 5 % of its DC value to stay; DTC ready: the replica's current within
*   1 % of its DC value to stay.
* The run is 100 us long (2.5 times the lock-time row), bounded by simulated time; a start slower
* than that counts the run's length, a lower bound (bench/model.py), and fails the row. The step is
* at most 20 ns so that the DTC's bypass opening is resolved: a 10 us bound let ngspice step across
* it and leave trap's charge on the filter (note dtc-start-model-step).
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* dc: the enabled circuit (op); the transient: en low until 10 ns, then up in 1 ns
Ven en 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
Xbias vdd 0 en ib0 ib1 ib_dtc ib3 vmid bias
Vl0 ib0 0 0.6
Vl1 ib1 0 0.6
Vl3 ib3 0 0.6
Vin in 0 0
Vc code 0 0
Vr2 rtrim2 0 {vdd}
Vr0 rtrim0 0 0
Xdtc vdd 0 in out code code code code code code code code rtrim2 rtrim0 rtrim0 ib_dtc dtc_ready dtc
Cload out 0 50f
Erep grep 0 xdtc.ibf 0 1
Xrep drep grep 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1
Vrep drep 0 0.6
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
op
echo "IBF $&i(vrep) $&i(vl0)"
echo "VMID $&v(vmid)"
tran 10n 100u 0 20n
set wr_singlescale
wrdata start.txt i(vrep) i(vl0)
echo "START_DONE"
.endc
.end
