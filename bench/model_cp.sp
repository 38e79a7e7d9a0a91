* model bench: pump current at every trim code and detector gain, pfd + cp leaves
* Run from a signoff run folder (header.spice and cells.spice there).
* Part 1: out held at 0.9 V (mid of the 0.42-1.38 V window); up alone, then down alone, at
* each of the 16 trim codes (icp3..icp0 binary): the loop's Icp is the mean of the two.
* Part 2: detector and pump with ideal 120 MHz edges, fb delayed by -20 ps (12 cycles
* from the start), then 0 and +20 ps (4 cycles each); the last 2 cycles of each integrated: charge per cycle against delay gives k_pd and the
* static offset; code 8.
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
* detector and a second pump at code 8 for part 2
Vdly dly 0 pwl(0 -20 100.0n -20 100.001n 0 133.333n 0 133.334n 20)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-v(dly)*1e-12)*fref-0.25))))
Xpfd vdd 0 ref fb pup pupb pdn pdnb pfd
Xcp2 vdd 0 pup pupb pdn pdnb out2 vdd 0 0 0 ib cp
Vo2 out2 0 0.9
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
op
let vdd = v(vdd)
set vddv = "$&vdd"
foreach v3 0 $vddv
foreach v2 0 $vddv
foreach v1 0 $vddv
foreach v0 0 $vddv
  alter vc3 dc = $v3
  alter vc2 dc = $v2
  alter vc1 dc = $v1
  alter vc0 dc = $v0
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
  echo "ICP $v3 $v2 $v1 $v0 $iuv $&id"
end
end
end
end
alter vdn dc = 0
alter vdnb dc = $vddv
tran 2p 166.7n 0 10p
meas tran qm integ i(vo2) from=83.333n to=100n
meas tran qz integ i(vo2) from=116.667n to=133.333n
meas tran qp integ i(vo2) from=150n to=166.667n
echo "PDQ $&qm $&qz $&qp"
.endc
.end
