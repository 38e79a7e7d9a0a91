* settling run, the loop law's measured parameters at this corner (bench/loop_settle.py)
* 1. The drawn filter (lpf leaf), as bench/model_lpf.sp reads it:
*    DC, cpout at 1 V, vctrl at 0 V, preset off: only R3 conducts; preset on with vmid at 0 V:
*    R1 conducts too (through the preset switch, tens of ohms, counted in R1).
*    AC at cpout (vctrl at AC ground): Im(Y)/w at 1 kHz is C1 + C2, at 1 GHz C2 alone.
*    AC at vctrl (cpout at AC ground): Im(Y)/w at 10 MHz is C3 with the preset switch's drain.
* 2. Detector and pump as wired in the IP: pump trim at mid code 8 (as the settling run holds
*    it), its ib from the bias block, out held at vpre (the settling run's vctrl in lock). Ideal
*    120 MHz edges into the detector, fb delayed by dl - 20 ps for six cycles, then dl and
*    dl + 20 ps for three cycles each (dl: the settling run's static phase error, so the gain is
*    taken where the loop sits); the charge of the last two cycles of each, against the delay,
*    gives the detector and pump's gain kpd*Icp (charge a cycle per second of delay, in A) and
*    the delay of zero charge. Then up alone and down alone (DC) give Icp, the mean of the two.
* Runs as it stands from a run folder holding header.spice (the corner's models, .param vdd),
* cells.spice (the netlisted leaves) and settle_par.spice (vpre, dl in ps). Trap, steps of 10 ps at most.
.include settle_par.spice
.include header.spice
.include cells.spice
.param fref=120e6
Vdd  vdd 0 {vdd}
Ven  en 0 {vdd}
* 1. filter
Vcp  cpout 0 dc 1 ac 0
Vvc  vctrl 0 dc 0 ac 0
Vpre preset 0 0
Vmid vmid 0 0
Xlpf 0 cpout vctrl preset vmid lpf
* 2. detector and pump, fed by the bias block
Xbias vdd 0 en ib_vco ib_div ib_dtc ib_cp vbm bias
Rvco ib_vco 0 30k
Rdiv ib_div 0 30k
Rdtc ib_dtc 0 30k
Vdly dly 0 pwl(0 {dl-20} 50n {dl-20} 50.001n {dl} 75n {dl} 75.001n {dl+20})
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bfb  fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-v(dly)*1e-12)*fref-0.25))))
Xpfd vdd 0 ref fb up upb dn dnb 0 pfd
Vic3 icp3 0 {vdd}
Vic2 icp2 0 0
Vic1 icp1 0 0
Vic0 icp0 0 0
Xcp  vdd 0 up upb dn dnb out icp3 icp2 icp1 icp0 ib_cp cp
Vo   out 0 {vpre}
* up alone or down alone for the DC current (alter): a second pump with its own bias block
Xbias2 vdd 0 en jb_vco jb_div jb_dtc ib_cp2 vbm2 bias
Rvco2 jb_vco 0 30k
Rdiv2 jb_div 0 30k
Rdtc2 jb_dtc 0 30k
Vup  u 0 0
Vupb ub 0 {vdd}
Vdn  d 0 0
Vdnb db 0 {vdd}
Xcp2 vdd 0 u ub d db out2 icp3 icp2 icp1 icp0 ib_cp2 cp
Vo2  out2 0 {vpre}
.option method=trap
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
echo "LPFAC $clov $chiv $&c3"
tran 2p 100n 0 10p
meas tran qm integ i(vo) from=33.333n to=50n
meas tran qz integ i(vo) from=58.333n to=75n
meas tran qp integ i(vo) from=83.333n to=100n
echo "PDQ $&qm $&qz $&qp"
let vdd0 = v(vdd)[0]
set vddv = "$&vdd0"
alter vup dc = $vddv
alter vupb dc = 0
op
let iu = -i(vo2)
set iuv = "$&iu"
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = $vddv
alter vdnb dc = 0
op
let idn = i(vo2)
echo "ICP $iuv $&idn"
.endc
.end
