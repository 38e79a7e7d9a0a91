* pfdcp bench, deck 3 of 5: detector and pump into the drawn filter, open loop (pfd, cp, lpf
* leaves; code 8). Run from a signoff run folder (header.spice and cells.spice there).
* The filter is preset to 0.9 V and released at 10 ns; fb is delayed against ref by -30, -15,
* 0, +15, +30 ps, each for 6 reference cycles (the delay steps while fb is high, so no edge moves
* through a step); the charge into the filter over the last 4 cycles of each (PDQ, fb later:
* up longer, charge into the filter). bench/pfdcp.py fits it against the delay: the detector's
* gain near lock (share of Icp per unit time), the smallest local gain (a dead zone shows as a
* low one) and the open-loop offset (fb delay at zero charge) [DR-14].
* cload is the oscillator's vctrl load; pfdcp.py sets it from deck 2's measure.
.include header.spice
.include cells.spice
.param fref=120e6 vlock=0.9 cload=14f
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vdly dly 0 pwl(0 -30 54.1657n -30 54.1667n -15 104.166n -15 104.167n 0 154.166n 0 154.167n 15
+ 204.166n 15 204.167n 30)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-v(dly)*1e-12)*fref-0.25))))
Xpfd vdd 0 ref fb up upb dn dnb 0 pfd
Xcp vdd 0 up upb dn dnb cpx vdd 0 0 0 ib cp
Vo cpx cpout 0
Vmid vmid 0 {vlock}
Vpre preset 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xlpf 0 cpout vctrl preset vmid lpf
Cvco vctrl 0 {cload}
.option method=trap
.control
set num_threads=1
tran 2p 252.5n 0 10p
let q0 = 1
let q1 = 1
let q2 = 1
let q3 = 1
let q4 = 1
meas tran q0 integ i(vo) from=17.5n to=50.8333n
meas tran q1 integ i(vo) from=67.5n to=100.833n
meas tran q2 integ i(vo) from=117.5n to=150.833n
meas tran q3 integ i(vo) from=167.5n to=200.833n
meas tran q4 integ i(vo) from=217.5n to=250.833n
echo "PDQ $&q0 $&q1 $&q2 $&q3 $&q4"
.endc
.end
