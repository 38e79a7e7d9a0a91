* model bench, noise: the oscillator's device noise at the cycle's bias points (.noise)
* vco_core with its tank nodes xp, xn and the centre tap p held by ideal sources at the values
* the unkicked run of bench/model_isf.sp passes through at np phases of one cycle; vctrl and band
* as in that run. At each point .noise gives the short-circuit noise current into the tank,
* differential part (i(Vxp) - i(Vxn)) / 2 (the floating source across the tank that the ISF's
* kicks stand for), read as the voltage of nd through 1-ohm current-controlled sources:
*   from 1 kHz to 100 MHz (flicker and thermal at the offsets) and at f0 (thermal at the carrier).
* At each point also the oscillator's quasi-static frequency noise (Hz/sqrt(Hz)), read as the
* voltage of nfm, from the sensitivities the ISF deck's steps measured (vnoise_pts.inc):
*   ks  (Hz/A) x the tank's common-mode current i(Vxp) + i(Vxn) (the tail's current noise;
*       released, it flows into s),
*   kpi (Hz/A) x i(Vp) (the tuning network's current into p, which p's holder takes),
*   ka, kah, kam, ka2 (Hz/V) x the tuning nodes' voltages (each at the others held),
* summed in one source, so noise common to several paths (the bias mirror's) adds coherently.
* The coil (spice/coil.spice), linear and time-invariant, is a separate instance with its ends
* and centre tap at AC ground: .noise of its differential short-circuit current at f0.
* After a swept .noise the spectrum is the previous plot; a one-point .noise makes only that plot;
* each is destroyed once read. Sparse solver (Known on this machine, ngspice: KLU breaks .noise). bench/model.py
* (noise.measure) writes vnoise_pts.inc: .param band vc f0 ks kpi ka kah kam ka2 and .csparam np,
* pxpI, pxnI, ppI (I = 0 .. np-1).
.include header.spice
.include cells.spice
.include spice/coil.spice
.include vnoise_pts.inc
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.csparam f0c={f0}
Vdd vdd 0 {vdd}
Vc vctrl 0 dc {vc} ac 1
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Ib vdd ib 20u
Xcore vdd 0 xp xn p vctrl band3 band2 band1 band0 ib core_ready vco_core
Vxp xp 0 0.9
Vxn xn 0 0.9
Vp p 0 1.2
* differential short-circuit current of the tank, 1 V per A
Hdp nd nm Vxp 0.5
Hdn nm 0 Vxn -0.5
* the quasi-static frequency noise, 1 V per Hz
Bfm nfm 0 V = {ks}*(i(Vxp)+i(Vxn)) + {kpi}*i(Vp) + {ka}*v(xcore.a) + {kah}*v(xcore.ah)
+ + {kam}*v(xcore.am) + {ka2}*v(xcore.a2)
* the coil alone, ends and tap at ground
Xcl cxp cxn ctap coil
Vcxp cxp 0 0
Vcxn cxn 0 0
Vctap ctap 0 0
Hcp ncd ncm Vcxp 0.5
Hcn ncm 0 Vcxn -0.5
.options sparse
.control
set num_threads=1
set ngbehavior=hsa
let ip = 0
while ip < np
  let vxpv = pxp{$&ip}
  let vxnv = pxn{$&ip}
  let vpv = pp{$&ip}
  alter vxp dc = $&vxpv
  alter vxn dc = $&vxnv
  alter vp dc = $&vpv
  noise v(nd) vc dec 5 1k 100meg
  setplot previous
  let s = onoise_spectrum
  let fr = frequency
  let j = 0
  while j < length(s)
    let fj = fr[j]
    let sj = s[j]
    echo "VN $&ip $&fj $&sj"
    let j = j + 1
  end
  destroy all
  noise v(nd) vc lin 1 $&f0c $&f0c
  let s0 = onoise_spectrum
  echo "VN0 $&ip $&s0"
  destroy all
  noise v(nfm) vc dec 5 1k 100meg
  setplot previous
  let s = onoise_spectrum
  let fr = frequency
  let j = 0
  while j < length(s)
    let fj = fr[j]
    let sj = s[j]
    echo "VF $&ip $&fj $&sj"
    let j = j + 1
  end
  destroy all
  let ip = ip + 1
end
noise v(ncd) vc lin 1 $&f0c $&f0c
let sc = onoise_spectrum
echo "VNCOIL $&sc"
echo "VNOISE_DONE"
.endc
.end
