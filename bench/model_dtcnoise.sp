* model bench, noise: the DTC's jitter sources (dtc leaf)
* Stimulus as the dtc bench: in an ideal CMOS pulse at 120 MHz (50 ps edges), high for the
* reference cycle less the shortest divider low time (4.571 ns); codes and range trim ideal CMOS
* levels; 20 uA into ib; out loaded by 50 fF (pfd fb, saff ck, fb-domain clock).
* Part 1 (transient, two cycles a code, code 0 then code 255, the second cycle measured):
*   DNOM   in -> out delay at vdd/2
*   DRAMP  the ramp window: casg (switch on) rising to t1 (threshold inverter out) rising
*   DSLOPE dv(r)/dt where t1 crosses vdd/2 (the ramp's slope at the threshold)
* Part 2 (.noise, sparse: KLU breaks .noise, Known on this machine), the ramp node r held through Rhold:
*   in low (sink off), r at the threshold vm (DC sweeps of r: t1 at vdd/2): the threshold
*     inverter's output noise at t1, 1 kHz to 30 GHz, and its gain dv(t1)/dv(r) there;
*   in high (the ramp state), r 0.3 V above vm: the sink's current noise (current through the
*     holding source, 1 V per A at nr), 1 kHz to 30 GHz, and the DC sink current.
* noise.py turns these into the time error of each conversion: the sink's noise averaged over
* the ramp window (over the current), the inverter's input-referred noise at the crossing and
* kT/C of the ramp capacitance (current over slope) at the precharge's end (over the slope).
* bench/model.py (noise.measure) writes dtcnoise.inc: .param r2 r1 r0 (range trim bits).
.include header.spice
.include cells.spice
.include dtcnoise.inc
.param tref={1/120e6} inhigh={1/120e6-8/1.75e9}
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Iib vddb ib 20u
Vin in 0 pulse(0 {vdd} 1n 50p 50p {inhigh-50p} {tref})
Vc7 code7 0 0
Vc6 code6 0 0
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vr2 rtrim2 0 {r2*vdd}
Vr1 rtrim1 0 {r1*vdd}
Vr0 rtrim0 0 {r0*vdd}
Xdtc vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib dtc_ready dtc
Cload out 0 50f
Vdum dum 0 dc 0 ac 1
Rdum dum 0 1k
* the holder of the ramp node, open (1 Tohm) in part 1, closed (1 mohm) in part 2; noiseless
Vhold xh 0 dc 1.2
Rhold xh xdtc.r 1e12 noisy=0
Hr nr 0 Vhold 1
.option method=trap
.options sparse
.control
set num_threads=1
set ngbehavior=hsa
op
let vh = v(vdd) / 2
let vdv = v(vdd)
set vhs = $&vh
set vdvs = $&vdv
foreach code 0 255
  if $code = 255
    alter vc7 dc = $vdvs
    alter vc6 dc = $vdvs
    alter vc5 dc = $vdvs
    alter vc4 dc = $vdvs
    alter vc3 dc = $vdvs
    alter vc2 dc = $vdvs
    alter vc1 dc = $vdvs
    alter vc0 dc = $vdvs
  end
  tran 1p 17.7n 0 5p
  meas tran dnom trig v(in) val=$vhs rise=2 targ v(out) val=$vhs rise=2
  meas tran dramp trig v(xdtc.casg) val=$vhs rise=2 targ v(xdtc.t1) val=$vhs rise=2
  let dr = deriv(v(xdtc.r))
  meas tran dslope find dr when v(xdtc.t1)=$vhs rise=2
  echo "DTCT $code $&dnom $&dramp $&dslope"
  destroy all
end
* part 2a: the threshold inverter, in held low (the sink off, the precharge on: no loop through
* stp and casg), r held through Rhold: vm where t1 is at vdd/2 by a 50 mV sweep then a 2 mV one
* over +-20 mV, the gain there, and the noise of t1 with r at vm
alter @vin[pulse] = [ 0 0 0 50p 50p 1n 2n ]
alter rhold 1e-3
dc vhold 0.3 1.4 0.05
meas dc vm0 when v(xdtc.t1)=$vhs
let vlo = vm0 - 0.02
let vhi = vm0 + 0.02
set vlos = $&vlo
set vhis = $&vhi
destroy all
dc vhold $vlos $vhis 0.002
let g = deriv(v(xdtc.t1))
meas dc vm when v(xdtc.t1)=$vhs
meas dc gm find g when v(xdtc.t1)=$vhs
let vrh = vm + 0.3
set vms = $&vm
set gms = $&gm
set vrhs = $&vrh
destroy all
alter vhold dc = $vms
noise v(xdtc.t1) vdum dec 5 1k 30g
setplot previous
let s = onoise_spectrum
let fr = frequency
let j = 0
while j < length(s)
  let fj = fr[j]
  let sj = s[j]
  echo "DI $&fj $&sj"
  let j = j + 1
end
destroy all
* part 2b: the ramp state (in held high), r 0.3 V above vm: the sink's current noise
alter @vin[pulse] = [ $vdvs $vdvs 0 50p 50p 1n 2n ]
alter vhold dc = $vrhs
op
let isink = i(vhold)
echo "DTCI $&isink"
noise v(nr) vdum dec 5 1k 30g
setplot previous
let s = onoise_spectrum
let fr = frequency
let j = 0
while j < length(s)
  let fj = fr[j]
  let sj = s[j]
  echo "DN $&fj $&sj"
  let j = j + 1
end
echo "DTCINV $vms $gms"
echo "DTCNOISE_DONE"
.endc
.end
