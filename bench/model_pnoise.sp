* model bench, noise: detector and pump at lock (pfd + cp leaves)
* Part 1 (transient): the detector and pump with ideal 120 MHz edges, fb later than ref by the
*   pump's measured static offset toff (the loop's lock point: zero net charge a cycle); the
*   up and dn pulse widths at vdd/2 in the third cycle are the pump's on-times each cycle.
* Part 2 (.noise): a second pump at the same trim code with up and dn both held on (the state
*   of the reset pulse), out held at the lock voltage vc; its output current noise read as the
*   voltage of nn through a 1-ohm current-controlled source, 1 kHz to 1 GHz. noise.py weights
*   it by the on-time (white part by the duty, flicker by the duty squared).
* Sparse solver (Known on this machine, ngspice: KLU breaks .noise). bench/model.py (noise.measure) writes
* pnoise.inc: .param vc toff i3 i2 i1 i0 (trim code bits, 0 or 1).
.include header.spice
.include cells.spice
.include pnoise.inc
.param fref=120e6
Vdd vdd 0 {vdd}
* 20 uA into ib, as the bias block gives it
Iib vdd ib 20u
Vc3 c3 0 {i3*vdd}
Vc2 c2 0 {i2*vdd}
Vc1 c1 0 {i1*vdd}
Vc0 c0 0 {i0*vdd}
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-toff)*fref-0.25))))
Xpfd vdd 0 ref fb up upb dn dnb 0 pfd
Xcp vdd 0 up upb dn dnb out c3 c2 c1 c0 ib cp
Vo out 0 {vc}
* the pump for .noise: up and dn on
Xcpn vdd 0 vdd 0 vdd 0 outn c3 c2 c1 c0 ib cp
Von outn 0 dc {vc}
Hn nn 0 Von 1
Vdum dum 0 dc 0 ac 1
Rdum dum 0 1k
.options sparse
.control
set num_threads=1
set ngbehavior=hsa
tran 2p 25.1n 0 5p
let vh = v(vdd)[0] / 2
meas tran tup trig v(up) val=$&vh rise=3 targ v(up) val=$&vh fall=3
meas tran tdn trig v(dn) val=$&vh rise=3 targ v(dn) val=$&vh fall=3
echo "PTON $&tup $&tdn"
noise v(nn) vdum dec 5 1k 1g
setplot previous
let s = onoise_spectrum
let fr = frequency
let j = 0
while j < length(s)
  let fj = fr[j]
  let sj = s[j]
  echo "PN $&fj $&sj"
  let j = j + 1
end
echo "PNOISE_DONE"
.endc
.end
