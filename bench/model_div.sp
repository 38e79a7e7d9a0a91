* model bench: the divider chain's delay and its output's high time, for the real-number model
* div2 + six lobufs wired as in spice/pll_top.spice, the feed into presc23 + pscnt at mod = 1 (/15),
* div2 from an ideal differential sine (the tank) at 3.6 GHz, the middle of the oscillator's range,
* 0.25 V peak each side around 1.0 V; 20 uA into ib. Loads as the div bench (bench/div_lo.sp):
* 100 fF on each LO output, 10 fF of wiring on each div2 output, the dummy open; div into 50 fF
* (the DTC's input and its wiring).
* bench/model.py reads the written waveform: DIV_DELAY_S is div's rising edge after the latest
* rising crossing of the tank's differential voltage before it (defined modulo one oscillator
* period: a whole period more is a constant phase the loop takes up), DIV_HIGH_S div's high time.
* Trap, 5.56 ps steps (50 a cycle at 3.6 GHz); 18.5 ns: the second rising edge (near 14.5 ns) and its
* fall are read (the first period starts from the counter's reset state).
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
.param f_ghz=3.6 vcm=1.0 va=0.25
.option num_threads=1 method=trap
vdd2 vdd2 0 {vdd}
iib vdd2 ib 20u
vcp ckp 0 sin({vcm} {va} {f_ghz*1e9} 0 0 0)
vcn ckn 0 sin({vcm} {va} {f_ghz*1e9} 0 0 180)
* clock wiring on the tank side (2 fF, doubled)
cwp ckp 0 4f
cwn ckn 0 4f
xdiv vdd2 0 ckp ckn ip in qp qn ib div2
* symmetry breaker: the ideal circuit can rest at its balanced point
ikick ip 0 pulse(0 200u 20p 10p 10p 50p 1)
cw1 ip 0 10f
cw2 in 0 10f
cw3 qp 0 10f
cw4 qn 0 10f
* each buffer on its own supply source, for its power
vbip vbip 0 {vdd}
vbin vbin 0 {vdd}
vbqp vbqp 0 {vdd}
vbqn vbqn 0 {vdd}
vbfd vbfd 0 {vdd}
vbdm vbdm 0 {vdd}
xbip vbip 0 ip in lip lobuf
xbin vbin 0 in ip lin lobuf
xbqp vbqp 0 qp qn lqp lobuf
xbqn vbqn 0 qn qp lqn lobuf
xbfd vbfd 0 ip in feed lobuf
xbdm vbdm 0 qn qp dumo lobuf
cmip lip 0 100f
cmin lin 0 100f
cmqp lqp 0 100f
cmqn lqn 0 100f
* the feed into the prescaler chain (/15), its current seen by vfm
vfm feed feedc 0
xpre vddc 0 feedc mc pout presc23
xcnt vddc 0 feedc pout vss m0hi mc divo pscnt
vddc vddc 0 {vdd}
vm0 m0hi 0 {vdd}
vss vss 0 0
cdivo divo 0 50f
* operating point: the buffers start near their trip points (self-biased, high-gain chains);
* div2's outputs 40 mV off their balanced point (metastable; Newton can stall on it), near their
* running mean so the buffers' coupling capacitors start charged; released at t = 0
.nodeset v(xbip.ga)=0.9 v(xbip.gb)=0.9 v(xbip.a1)=0.9 v(xbip.b1)=0.9 v(xbin.ga)=0.9 v(xbin.gb)=0.9
+ v(xbin.a1)=0.9 v(xbin.b1)=0.9 v(xbqp.ga)=0.9 v(xbqp.gb)=0.9 v(xbqp.a1)=0.9 v(xbqp.b1)=0.9
+ v(xbqn.ga)=0.9 v(xbqn.gb)=0.9 v(xbqn.a1)=0.9 v(xbqn.b1)=0.9 v(xbfd.ga)=0.9 v(xbfd.gb)=0.9
+ v(xbfd.a1)=0.9 v(xbfd.b1)=0.9 v(xbdm.ga)=0.9 v(xbdm.gb)=0.9 v(xbdm.a1)=0.9 v(xbdm.b1)=0.9
.ic v(ip)={vdd-0.28} v(in)={vdd-0.32} v(qp)={vdd-0.28} v(qn)={vdd-0.32}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5.56e-12 18.5n 0 5.56e-12
let vck = v(ckp) - v(ckn)
wrdata divchain.txt vck v(divo)
echo "DIV_DONE"
quit
.endc
.end
