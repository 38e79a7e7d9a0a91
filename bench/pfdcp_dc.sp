* pfdcp bench, deck 1 of 5: the pump at DC (cp leaf, 20 uA into ib as the bias block gives it)
* and R1 of the drawn filter (lpf leaf). Run from a signoff run folder (header.spice and
* cells.spice there); bench/pfdcp.py reads its echo lines and up.txt, dn.txt.
*   R1: cpout at 1 V, vctrl at 0 V; preset off, only R3 conducts; preset on with vmid at 0 V, R1
*       conducts too, through the preset switch MS2 (its tens of ohms counted in R1, 0.1 %).
*   up alone and down alone, code 8 (icp3..0 = 1000), out swept 0.2-1.6 V (up.txt, dn.txt);
*   supply current with the pump idle (both sources steered to the dump node);
*   up alone at out = 0.9 V at codes 0, 9 and 15 (the trim law).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vo out 0 0.9
Vc3 icp3 0 {vdd}
Vc2 icp2 0 0
Vc1 icp1 0 0
Vc0 icp0 0 0
Xcp vdd 0 up upb dn dnb out icp3 icp2 icp1 icp0 ib cp
Vcp cpout 0 1
Vvc vctrl 0 0
Vpre preset 0 0
Vmid vmid 0 0
Xlpf 0 cpout vctrl preset vmid lpf
.option method=trap
.control
set num_threads=1
let vv = @vdd[dc]
set vdv = "$&vv"
op
let i3 = -i(vcp)
set i3v = "$&i3"
alter vpre dc = $vdv
op
let i13 = -i(vcp)
echo "LPFR $i3v $&i13"
dc vo 0.2 1.6 0.01
wrdata up.txt i(vo)
alter vup dc = 0
alter vupb dc = $vdv
op
let idq = i(vdd)
echo "IDDQ $&idq"
alter vdn dc = $vdv
alter vdnb dc = 0
dc vo 0.2 1.6 0.01
wrdata dn.txt i(vo)
alter vdn dc = 0
alter vdnb dc = $vdv
alter vup dc = $vdv
alter vupb dc = 0
op
let ic = i(vo)
set i8 = "$&ic"
alter vc3 dc = 0
op
let ic = i(vo)
set i0 = "$&ic"
alter vc3 dc = $vdv
alter vc0 dc = $vdv
op
let ic = i(vo)
set i9 = "$&ic"
alter vc2 dc = $vdv
alter vc1 dc = $vdv
op
let ic = i(vo)
echo "CODES $i0 $i8 $i9 $&ic"
.endc
.end
