* div bench, LO run: div2 + six lobufs wired as in spice/pll_top.spice, the prescaler chain on the feed.
* div2 from an ideal differential sine (the tank), VA peak each side around vcm; 20 uA into ib.
* Buffers as in pll_top: I+ (ip,in), I- (in,ip), Q+ (qp,qn), Q- (qn,qp) into 100 fF each; the feed
* on I (ip,in) into presc23 + pscnt (/15); the dummy on Q (qn,qp) with its output open, as in pll_top.
* Each div2 output carries 10 fF of wiring (5 fF estimate, doubled: undrawn block).
* Run from a signoff run folder; bench/div.py sets the includes and the .param values in its copy.
.include header.spice
.include cells.spice
.param f_ghz=3.68 vcm=1.0 va=0.25 tstop=26n tstep=2.717e-12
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
cdivo divo 0 10f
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
tran 2.717e-12 26n 0 2.717e-12
wrdata div.dat v(ip) v(in) v(qp) v(qn) v(lip) v(lin) v(lqp) v(lqn) v(feed) v(dumo) i(vdd2) i(vbip) i(vbin) i(vbqp) i(vbqn) i(vbfd) i(vbdm) i(vfm) i(vcp)
quit
.endc
.end
