* saff bench: sign resolution, offset, trim law, clock-to-sign and power of the sense-amplifier
* flop, one saff leaf at a time. Run from a signoff run folder (header.spice and cells.spice
* there): `ngspice -b saff.sp`; bench/saff.py runs it and reads its RES lines.
*
* dt = t(ck rising) - t(d rising), at the 50 % points of two equal 40 ps edges. sign must be 1
* for dt > 0 (d came first, fb late) and 0 for dt < 0.
*
* Every run has two ck cycles: the first (set-up, dt1 = -/+100 ps) sets the latch to the opposite
* of what the second must give, so a decision has to be made, not held [doc/notes/saff-latch-
* hysteresis.md]. The second cycle is the test; sign is read 1.7 ns after its ck edge (fb's earliest
* falling edge, where the fb-domain logic takes it [DR-15]) and counts only at a full level
* (< 0.2 vdd or > 0.8 vdd). Cycles are 4 ns (ck high 2 ns as fb, then 2 ns in reset: the flop's
* ramps and StrongARM are empty after a reset; the SR latch holds the sign).
*
* Bisections, bounded by count [DR-18], each over dt in [-40, +40] ps (the trim reaches about
* -27/+23 ps at ss since its step was raised to ~2 ps at tt for the pump's offset spread,
* doc/notes/offset-pump-vctrl.md), the brackets' outer ends reported (conservative):
*   job one   trim 8, valid 1 wanted, 10 steps (0.08 ps bracket against the 2.3 ps row)
*   job zero  trim 8, valid 0 wanted, 10 steps
*   job tN    trim N = 0..15 except 8 (job one is trim 8), valid 1 wanted, 8 steps (0.31 ps
*             bracket against a ~2 ps trim step)
* A bracket still touching an end of the interval means the flip lies outside it: saff.py fails.
* Then: a check run at dt = +resolve and -resolve; two clock-to-sign runs 0.5 ps either side of
* the flip point at trim 8 [DR-15]; one power run at the reference period (8.33 ns), in which the
* sign falls at the second edge and rises at the third (dt = -/+10 ps).
*
* Time step: no 1 ps ceiling. trap with reltol 1e-4, trtol 1 and a 10 ps ceiling gave the same
* flip bracket at trim 8 (tt) as a 0.3 ps ceiling at default tolerances, at 1/16 of the CPU
* (doc/notes/saff-bench-cost.md).
.include header.spice
.include cells.spice
.option method=trap reltol=1e-4 trtol=1
.param tr=40p t1=1n per=4n dt1=-100p dt=0 b3=1 b2=0 b1=0 b0=0
vsup vdd 0 {vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
* d (ref): rising edges at t1, t1+per, t1+2*per, high for half a cycle
vd d 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t1+per/2} {vdd} {t1+per/2+tr} 0
+ {t1+per} 0 {t1+per+tr} {vdd} {t1+1.5*per} {vdd} {t1+1.5*per+tr} 0
+ {t1+2*per} 0 {t1+2*per+tr} {vdd} {t1+2.5*per} {vdd} {t1+2.5*per+tr} 0)
* ck (fb): set-up edge at t1+dt1, test edge at t1+per+dt, third edge (power run only) at
* t1+2*per-dt
vck ck 0 pwl(0 0 {t1+dt1} 0 {t1+dt1+tr} {vdd} {t1+dt1+per/2} {vdd} {t1+dt1+per/2+tr} 0
+ {t1+per+dt} 0 {t1+per+dt+tr} {vdd} {t1+1.5*per+dt} {vdd} {t1+1.5*per+dt+tr} 0
+ {t1+2*per-dt} 0 {t1+2*per-dt+tr} {vdd} {t1+2.5*per-dt} {vdd} {t1+2.5*per-dt+tr} 0)
xs vdd 0 ck d t3 t2 t1 t0 sign saff
* a logic flop's input
cl sign 0 5f
.control
set num_threads=1
let vv = @vsup[dc]
set vdv = "$&vv"
let half = vv/2
set halfv = "$&half"
set dt0 = 40e-12
set tcyc = 4e-9
* ---- bisections: job 0 = one, 1 = zero, 2..17 = trim code job-2 (job 10, trim 8, skipped)
foreach job 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15 16 17
  let code = $job - 2
  let want = 1
  let pre = -100e-12
  let nstep = 8
  if $job < 2
    let code = 8
    let nstep = 10
  end
  if $job = 1
    let want = 0
    let pre = 100e-12
  end
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  alterparam dt1 = $&pre
  alterparam per = $tcyc
  set wantv = "$&want"
  set codev = "$&code"
  set ns = "$&nstep"
  set lo = -$dt0
  set hi = $dt0
  set step = 0
  repeat 10
    let stp = $step + 1
    set step = "$&stp"
    if stp > $ns
      break
    end
    let mid = ($lo + $hi)/2
    alterparam dt = $&mid
    reset
    save v(sign)
    tran 1p 6.9n 0 20p
    let ts = 1n + $tcyc + mid + 1.7n
    let s = -100
    meas tran s find v(sign) at=ts
    if s < -50
      echo "RES FAIL job $job: sign not read"
    end
    let got = -1
    if s > 0.8*$vdv
      let got = 1
    end
    if s < 0.2*$vdv
      let got = 0
    end
    if $wantv = 1
      if got = 1
        set hi = "$&mid"
      else
        set lo = "$&mid"
      end
    else
      if got = 0
        set lo = "$&mid"
      else
        set hi = "$&mid"
      end
    end
    destroy all
  end
  echo "RES BR $job $codev $wantv $lo $hi"
  if $job = 0
    set alo = "$lo"
    set ahi = "$hi"
  end
  if $job = 1
    set blo = "$lo"
  end
end
* ---- trim 8 from here on
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
* resolution: the larger of the two brackets' outer ends; checked at +resolve and -resolve
let res = $ahi
let nb = -1*($blo)
if nb > res
  let res = nb
end
set resv = "$&res"
let flip = ($alo + $ahi)/2
set flipv = "$&flip"
let small = 0.5e-12
set smallv = "$&small"
* four runs: check at +resolve (want 1), at -resolve (want 0); clock-to-sign at flip + 0.5 ps
* (sign rises) and flip - 0.5 ps (sign falls) [DR-15]
foreach run 0 1 2 3
  if $run = 0
    let pre = -100e-12
    let d = $resv
  end
  if $run = 1
    let pre = 100e-12
    let d = -1*$resv
  end
  if $run = 2
    let pre = -100e-12
    let d = $flipv + $smallv
  end
  if $run = 3
    let pre = 100e-12
    let d = $flipv - $smallv
  end
  set dv = "$&d"
  alterparam dt1 = $&pre
  alterparam dt = $dv
  reset
  save v(sign)
  tran 1p 6.9n 0 20p
  let t2 = 1n + $tcyc + $dv
  let ts = t2 + 1.7n
  let s = -100
  meas tran s find v(sign) at=ts
  echo "RES LEVEL $run $dv $&s"
  if $run > 1
    let c = -100
    if $run = 2
      meas tran c when v(sign)=$halfv rise=1 from=t2
    else
      meas tran c when v(sign)=$halfv fall=1 from=t2
    end
    let cts = c - t2 - 20p
    echo "RES CTS $run $&cts"
  end
  destroy all
end
* ---- power at the reference period: sign set to 1 by the first edge (ck 10 ps late), falls at
* the second (ck 10 ps early), rises at the third (ck 10 ps late); supply power over the period
* that holds the second decision, and the clock-to-sign of both edges at 10 ps input
let tref = 1/120e6
alterparam per = $&tref
alterparam dt1 = 10e-12
alterparam dt = -10e-12
reset
save v(sign) vsup#branch
let tstop = 1n + 2*tref + 2n
tran 1p $&tstop 0 20p
let t2 = 1n + tref
let ta = t2 - 0.5n
let tb = ta + tref
let ipw = 1
meas tran ipw avg i(vsup) from=ta to=tb
let tfall = -100
let trise = -100
meas tran tfall when v(sign)=$halfv fall=1 from=t2
let t3 = t2 + tref
meas tran trise when v(sign)=$halfv rise=1 from=t3
let dfall = tfall - (t2 - 10p + 20p)
let drise = trise - (t3 + 10p + 20p)
echo "RES POWER $&ipw $&dfall $&drise"
.endc
.end
