* pfdcp bench, deck 2 of 5: the drawn filter's transimpedance and the oscillator's vctrl load.
* Run from a signoff run folder (header.spice, cells.spice and spice/ there).
*   The lpf leaf driven by an AC current at cpout (preset off), with the oscillator (spice/vco.spice,
*   core and coil, band 8) on vctrl at its operating point at 0.9 V: ac.txt holds v(vctrl) from
*   10 kHz to 1 GHz; bench/pfdcp.py fits K (1 + s/wz) / (s (1 + b1 s + b2 s^2)) to it.
*   The oscillator's vctrl load: Im(Y)/w of a second oscillator's vctrl pin, driven alone at
*   0.9 V, at 10 MHz, small signal at its operating point (the tank not oscillating: a reduction, as the model bench states it).
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
Iin 0 cpout dc 0 ac 1
Rdc cpout vb 1e12
Vb vb 0 0.9
Vmid vmid 0 0.9
Vpre preset 0 0
Xlpf 0 cpout vctrl preset vmid lpf
Vdd vdd 0 {vdd}
Ib vdd ib 20u
Vb3 b3 0 {vdd}
Xvco vdd 0 xp xn vctrl b3 0 0 0 ib ready vco
Clp xp 0 25f
Cln xn 0 25f
* a second oscillator, its vctrl pin driven alone, for the load
Ib2 vdd ib2 20u
Vl vl 0 dc 0.9 ac 0
Xvco2 vdd 0 xp2 xn2 vl b3 0 0 0 ib2 ready2 vco
Clp2 xp2 0 25f
Cln2 xn2 0 25f
.option method=trap
.control
set num_threads=1
ac dec 40 10k 1g
wrdata ac.txt vr(vctrl) vi(vctrl)
alter iin ac = 0
alter vl ac = 1
ac lin 1 10meg 10meg
let yl = -i(vl)
let cl = imag(yl)/(2*pi*1e7)
echo "CLOAD $&cl"
.endc
.end
