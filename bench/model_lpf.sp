* model bench: the drawn filter's R1, R3, C1, C2 and C3, lpf leaf (preset off unless stated)
* Run from a signoff run folder (header.spice and cells.spice there).
* DC, cpout at 1 V, vctrl at 0 V, preset off: only R3 conducts (the capacitors are open).
* DC, preset on with vmid at 0 V: R1 conducts too, through the preset switch MS2 (its on
*   resistance, tens of ohms, is counted in R1 by this reading).
* AC at cpout (vctrl at AC ground): Im(Y)/w at 1 kHz is C1 + C2 (R1 C1 near 0.3 us is short
*   against 160 us), at 1 GHz C2 alone (C1 behind R1).
* AC at vctrl (cpout at AC ground): Im(Y)/w at 10 MHz is C3 with the switch MS1's drain.
* The oscillator's vctrl load: Im(Y)/w of its vctrl pin at 10 MHz, small signal at the
*   operating point at 0.9 V in band 8 (the tank not oscillating: a reduction, stated).
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
Vcp cpout 0 dc 1 ac 0
Vvc vctrl 0 dc 0 ac 0
Vpre preset 0 0
Vmid vmid 0 0
Xlpf 0 cpout vctrl preset vmid lpf
Vdd vdd 0 {vdd}
Ib vdd ib 20u
Vvl vl 0 dc 0.9 ac 0
Vb3 b3 0 {vdd}
Xvco vdd 0 xp xn vl b3 0 0 0 ib vco_ready vco
Clp xp 0 25f
Cln xn 0 25f
.control
set num_threads=1
set ngbehavior=hsa
op
let i3 = -i(vcp)
set i3v = "$&i3"
alter vpre dc = 1.8
op
let i13 = -i(vcp)
echo "LPFDC $i3v $&i13"
alter vpre dc = 0
alter vcp ac = 1
ac lin 1 1k 1k
let ylo = -i(vcp)
let clo = imag(ylo)/(2*pi*1e3)
set clov = "$&clo"
ac lin 1 1g 1g
let yhi = -i(vcp)
let chi = imag(yhi)/(2*pi*1e9)
set chiv = "$&chi"
alter vcp ac = 0
alter vvc ac = 1
ac lin 1 10meg 10meg
let yvc = -i(vvc)
let c3 = imag(yvc)/(2*pi*1e7)
set c3v = "$&c3"
alter vvc ac = 0
alter vvl ac = 1
ac lin 1 10meg 10meg
let yl = -i(vvl)
let cl = imag(yl)/(2*pi*1e7)
echo "LPFAC $clov $chiv $c3v $&cl"
.endc
.end
