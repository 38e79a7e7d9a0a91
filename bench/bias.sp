* bias bench: start-up on a slow (1 us) and a fast (10 ns) supply ramp and from en rising with the
* supply up (twice: the sequencer raises en after reset, and again after en was low for 2 us),
* outputs into 0.6 V loads, vmid level and its recovery when the preset switch hangs C1 = 13 pF
* (empty) on it, current with en low.
* signoff supplies models, .temp, .param vdd and the bias cell.
* Loads: each ibN pin into an ideal 0.6 V source (the users' diode-connected nfet sits near 0.6 V).

* --- slow ramp: 0 -> vdd in 1 us, en tied to the supply (worst case: no separate enable edge)
vs vdds 0 pwl(0 0 1u {vdd})
xs vdds 0 vdds s0 s1 s2 s3 smid bias
vs0 s0 0 0.6
vs1 s1 0 0.6
vs2 s2 0 0.6
vs3 s3 0 0.6

* --- fast ramp: 0 -> vdd in 10 ns, en tied to the supply
vf vddf 0 pwl(0 0 10n {vdd})
xf vddf 0 vddf f0 f1 f2 f3 fmid bias
vf0 f0 0 0.6
vf1 f1 0 0.6
vf2 f2 0 0.6
vf3 f3 0 0.6
* at 3 us the preset switch (ideal, 1 k on) connects an empty C1 = 13 pF to vmid
sp fmid c1 sctl 0 swp
vsctl sctl 0 pwl(0 0 3u 0 3.001u 1)
.model swp sw vt=0.5 vh=0 ron=1k roff=1e12
cc1 c1 0 13p ic=0

* --- en rising with the supply up: supply at vdd from 10 ns, en high at 0.3 us, low at 1.3 us,
* high again at 3.3 us (2 us low); judged at 1.2 us and 4.9 us
ve vdde 0 pwl(0 0 10n {vdd})
ven en 0 pwl(0 0 0.3u 0 0.31u {vdd} 1.3u {vdd} 1.31u 0 3.3u 0 3.31u {vdd})
xe vdde 0 en e0 e1 e2 e3 emid bias
ve0 e0 0 0.6
ve1 e1 0 0.6
ve2 e2 0 0.6
ve3 e3 0 0.6

* --- disabled: supply up, en low
vo vddo 0 pwl(0 0 10n {vdd})
xo vddo 0 0 o0 o1 o2 o3 omid bias
vo0 o0 0 0.6
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6

.option num_threads=1
.control
set num_threads=1
tran 1n 5u
* steady values after both ramps (2.9 us)
meas tran s0 find i(vs0) at=2.9u
meas tran s1 find i(vs1) at=2.9u
meas tran s2 find i(vs2) at=2.9u
meas tran s3 find i(vs3) at=2.9u
meas tran sm find v(smid) at=2.9u
meas tran f0 find i(vf0) at=2.9u
meas tran f1 find i(vf1) at=2.9u
meas tran f2 find i(vf2) at=2.9u
meas tran f3 find i(vf3) at=2.9u
meas tran fm find v(fmid) at=2.9u
meas tran isup find i(vf) at=2.9u
meas tran vsup find v(vddf) at=2.9u
meas tran ioff find i(vo) at=2.9u
* en rising with the supply up: after the first rise (1.2 us) and after the second (4.9 us)
meas tran ea find i(ve0) at=1.2u
meas tran eb find i(ve3) at=1.2u
meas tran ec find i(ve0) at=4.9u
meas tran ed find i(ve3) at=4.9u
* current flows out of each pin into its 0.6 V source: i(vsN) is positive
* ok is set only when every check is evaluated and holds; a missing value is an error, never a pass
let lo = 15e-6
let hi = 25e-6
let ok = 0
* (gt/lt, not > and <: inside let, ngspice reads > as redirection)
let inside = (s0 gt lo) and (s0 lt hi) and (s1 gt lo) and (s1 lt hi) and (s2 gt lo) and (s2 lt hi)
let inside = inside and (s3 gt lo) and (s3 lt hi) and (f0 gt lo) and (f0 lt hi) and (f1 gt lo) and (f1 lt hi)
let inside = inside and (f2 gt lo) and (f2 lt hi) and (f3 gt lo) and (f3 lt hi)
let inside = inside and (ea gt lo) and (ea lt hi) and (eb gt lo) and (eb lt hi)
let inside = inside and (ec gt lo) and (ec lt hi) and (ed gt lo) and (ed lt hi)
let inside = inside and (sm gt 0.8) and (sm lt 1.0) and (fm gt 0.8) and (fm lt 1.0)
if inside
  let ok = 1
end
* vmid back within 20 mV of its level after the 13 pF preset load lands at 3 us
* (a failed meas keeps the old value: tset stays -1 when vmid never gets back)
let vfin = fm
let tset = -1
meas tran tset when v(fmid)=vfin-0.02 rise=1 from=3.001u
let settle_us = (tset - 3.001e-6) * 1e6
let ib_ua = s0 * 1e6
let power_mw = -isup * vsup * 1e3
let off_ua = -ioff * 1e6
echo "started = $&ok"
echo "ib_ua = $&ib_ua"
echo "vmid_v = $&fm"
echo "power_mw = $&power_mw"
if tset > 0
  echo "vmid_settle_us = $&settle_us"
end
echo "off_ua = $&off_ua"
let ibmin = s0
let ibmax = s0
foreach n s1 s2 s3 f0 f1 f2 f3 ea eb ec ed
  if $n < ibmin
    let ibmin = $n
  end
  if $n > ibmax
    let ibmax = $n
  end
end
let ibmin_ua = ibmin * 1e6
let ibmax_ua = ibmax * 1e6
echo "ib_min_ua = $&ibmin_ua"
echo "ib_max_ua = $&ibmax_ua"
.endc
.end
