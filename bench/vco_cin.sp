* vco bench: small-signal capacitance of the vctrl input (the load the filter's C3 drives)
* at the operating point, band 8, vctrl 0.9 V; from the imaginary part of the source current
* at 1 MHz, its ib from the bias block. Runs from the same run folder as vco_ramp.sp
* (vco_models.spice, vco_cells.spice).
.include vco_models.spice
.include vco_cells.spice
.include spice/coil.spice
.include spice/vco.spice
Vdd vdd 0 {vdd}
Vc vctrl 0 dc 0.9 ac 1
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
* ib from the bias block as pll_top wires it (xbias: ib0 oscillator, ib1 div2, ib2 DTC, ib3 pump),
* on its own supply source, as in the ramp runs; en tied to that supply (the bias
* is up at the operating point; its start is the bias bench's). Its other outputs into 0.6 V, the
* users' diode-connected nfets (as the bias bench loads them); vmid open. Vib (0 V) reads the
* current into the core's ib pin.
Vbias vddb 0 {vdd}
Xbias vddb 0 vddb ibo ib_div ib_dtc ib_cp vmid bias
Vl1 ib_div 0 0.6
Vl2 ib_dtc 0 0.6
Vl3 ib_cp 0 0.6
Vib ibo ib 0
Xvco vdd 0 xp xn vctrl b3 b2 b1 b0 ib ready vco
.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let cin = -imag(i(Vc)) / (2 * pi * 1e6)
echo RESULT $&cin
.endc
.end
