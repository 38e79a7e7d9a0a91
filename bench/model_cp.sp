* model bench: pump current against its trim code, cp leaf
* Run from a signoff run folder (header.spice and cells.spice there).
* out held at 0.9 V (mid of the 0.42-1.38 V window); up alone, then down alone, at each of the 16
* trim codes (icp3..icp0 binary): the loop's Icp is the mean of the two (every code measured: a
* superposition of the bits' currents read 14 % high at code 15 with the reference resistor
* fault's pump, which saturates). The detector gain is bench/model_pd.sp's.
.include header.spice
.include cells.spice
.param fref=120e6
Vdd vdd 0 {vdd}
* 20 uA into ib, as the bias block gives it
Iib vdd ib 20u
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vo out 0 0.9
Xcp vdd 0 up upb dn dnb out c3 c2 c1 c0 ib cp
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
op
let vdd = v(vdd)
set vddv = "$&vdd"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  let v3 = b3*vdd
  let v2 = b2*vdd
  let v1 = b1*vdd
  let v0 = b0*vdd
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  alter vup dc = $vddv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vddv
  op
  let iu = -i(vo)
  set iuv = "$&iu"
  alter vup dc = 0
  alter vupb dc = $vddv
  alter vdn dc = $vddv
  alter vdnb dc = 0
  op
  let id = i(vo)
  echo "ICP $code $iuv $&id"
end
.endc
.end
