* model bench: oscillator tuning in one band by one slow vctrl ramp [DR-10]
* vco (core + pi coil) with the div2 input and wiring load on each tank side, 20 uA into ib.
* vctrl rests at 0.36 V while a 100 ps kick starts the tank, then ramps to 1.44 V in tramp:
* 1.08 V in 90 ns is 12 mV/ns, about 3.4 mV a cycle, slow against the tuning network (a few ns),
* so each cycle's period gives the frequency at that cycle's vctrl; bench/model.py takes local
* slopes over 80 mV [DR-10]. Trap, 50 steps a cycle at 3.6 GHz.
* Run from a signoff run folder (header.spice, cells.spice and spice/ there); bench/model.py
* writes the one parameter, band, into its copy.
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param band=8
.param tset=8n tramp=90n
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 0.36 {tset} 0.36 {tset+tramp} 1.44)
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib vco_ready vco
* div2 input 25 fF a side; the core's own wiring is in its extracted netlist (the short route on to
* div2, undrawn, is not counted)
Clp xp 0 25f
Cln xn 0 25f
Ik 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
tran 5.56p 98n 6n 5.56p
let vd = v(xp) - v(xn)
wrdata ramp.txt vd v(vctrl)
echo "RAMP_DONE"
.endc
.end
