* pfdcp bench, deck 4 of 5: the oscillator's gain at band 8 (spice/vco.spice, core and coil),
* vctrl held at 0.8 V and then 1.0 V; cycles 40 to 100 of xp - xn give the frequency (F08, F10).
* Run from a signoff run folder (header.spice, cells.spice and spice/ there). 50 steps a cycle.
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vct vctrl 0 0.8
Xvco vdd 0 xp xn vctrl b3 b2 b1 b0 ib ready vco
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
.ic v(xp)=1.3 v(xn)=1.1
.option method=trap
.control
set num_threads=1
tran 5.55556e-12 40n 0 5.55556e-12
let vd = v(xp) - v(xn)
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=40
meas tran t2 when vd=0 rise=100
echo "F08 $&t1 $&t2"
alter vct dc = 1.0
tran 5.55556e-12 40n 0 5.55556e-12
let vd = v(xp) - v(xn)
let t3 = -1
let t4 = -1
meas tran t3 when vd=0 rise=40
meas tran t4 when vd=0 rise=100
echo "F10 $&t3 $&t4"
.endc
.end
