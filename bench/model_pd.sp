* model bench: the detector's small-signal gain and static offset with the pump, pfd + cp leaves
* Detector and pump (code 8, 20 uA into ib as the bias block gives it) with ideal 120 MHz edges,
* out held at 0.9 V; fb delayed against ref by -20 ps for 12 cycles from the start (the pump's
* dump buffer and cascodes settle), then 0 and +20 ps for 4 cycles each; the last 2 cycles of each
* integrated. bench/model.py fits charge per cycle against delay: k_pd (share of Icp per second of
* delay, the slope over Icp) and the static offset (the delay at zero charge) [DR-14].
* Trap, 2 ps steps, 10 ps at most: the charge of a 20 ps error is a few fC against the ~30 fC the
* pump moves up and down in each reset pulse, and coarser steps were seen to move it by 15 %.
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
.param fref=120e6
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vdly dly 0 pwl(0 -20 100.0n -20 100.001n 0 133.333n 0 133.334n 20)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-v(dly)*1e-12)*fref-0.25))))
Vhi hi 0 {vdd}
Xpfd vdd 0 ref fb pup pupb pdn pdnb pfd
Xcp2 vdd 0 pup pupb pdn pdnb out2 hi 0 0 0 ib cp
Vo2 out2 0 0.9
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
tran 2p 166.7n 0 10p
meas tran qm integ i(vo2) from=83.333n to=100n
meas tran qz integ i(vo2) from=116.667n to=133.333n
meas tran qp integ i(vo2) from=150n to=166.667n
echo "PDQ $&qm $&qz $&qp"
.endc
.end
