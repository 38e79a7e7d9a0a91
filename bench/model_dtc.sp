* model bench: the DTC's delay against its code, fed by the bias block as in pll_top [DR-13]
* dtc leaf, its ib from the bias leaf's ib2 (the other three outputs into 0.6 V, the users' diode
* level), out loaded by 50 fF (pfd fb, saff ck and the fb-domain clock buffer).
* Timing as in the loop [DR-16]: in (the divider) rises each 8.333 ns and is high 3.76 ns, low for
* the shortest divider low time (8 LO periods at 1.75 GHz on /14, 4.571 ns), while the DTC reads
* its code; the code changes 2.5 ns after in's edge, after out's edge at any code (as the fb-domain
* logic changes it after fb) and before in falls.
* Trap, 10 ps steps at most (against 5 ps: every delay 0.44-0.52 ps longer, the spread 0.08 ps;
* against 20 ps a 0.9 ps spread, too coarse for INL).
* Codes, one a cycle (cycle 1 starts from the operating point at code 0): 0 255 0, the single bits
* 1 ... 128, 255, then 127 96 160 224 192 48 0. bench/model.py fits offset + bit weights + a cubic
* of the code to the 19 delays (superposition of the binary capacitor DAC's bits, and the ramp's
* smooth bend) and takes LSB, offset and INL from it. Delay: in edge to out edge at vdd/2.
* Full scale at every range trim first [issue 13, part 8]: for rtrim 0 to 7, a short run of the
* first two cycles (codes 0 then 255: full scale = d2 - d1), echoed as "DTC_FS rtrim d1 d2"; then
* the trim the logic's range-trim rule picks from that table (rtl/lms.sv, the gain word from reset):
* the lowest trim whose word at 1750 MHz, 16 T_LO(1750) / LSB, LSB = full scale / 255, is at most
* 3968 (full scale 587.6 ps or more), 7 when none is; echoed as "DTC_RTRIM rtrim fullscale", and
* the 19-code sweep at that trim (its INL is the one model/spur.py uses). With rtforce 0-7 (set by
* bench/model.py when the logic ends on another trim than the rule's: the logic predicts the other
* trims' words by its law, 41 - 4 r, not this table) the sweep runs at that trim instead.
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
.param rtrim=4
.param r2={floor(rtrim/4)} r1={floor(rtrim/2)-2*floor(rtrim/4)} r0={rtrim-2*floor(rtrim/2)}
.param tref=8.3333n thigh=3.762n
.csparam rtforce=-1
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 50p 50p {thigh-50p} {tref})
* the code as a level (one code a cycle, changes 2.5 ns after in's edge), its bits below
Vcode codev 0 pwl(0 0 3.5n 0 3.53n 255 11.833n 255 11.863n 0 20.167n 0 20.197n 1 28.5n 1 28.53n 2
+ 36.833n 2 36.863n 4 45.167n 4 45.197n 8 53.5n 8 53.53n 16 61.833n 16 61.863n 32 70.167n 32
+ 70.197n 64 78.5n 64 78.53n 128 86.833n 128 86.863n 255 95.167n 255 95.197n 127 103.5n 127
+ 103.53n 96 111.833n 96 111.863n 160 120.167n 160 120.197n 224 128.5n 224 128.53n 192
+ 136.833n 192 136.863n 48 145.167n 48 145.197n 0)
Bc7 code7 0 V={vdd*(floor(v(codev)/128+0.001)-2*floor(v(codev)/256+0.001))}
Bc6 code6 0 V={vdd*(floor(v(codev)/64+0.001)-2*floor(v(codev)/128+0.001))}
Bc5 code5 0 V={vdd*(floor(v(codev)/32+0.001)-2*floor(v(codev)/64+0.001))}
Bc4 code4 0 V={vdd*(floor(v(codev)/16+0.001)-2*floor(v(codev)/32+0.001))}
Bc3 code3 0 V={vdd*(floor(v(codev)/8+0.001)-2*floor(v(codev)/16+0.001))}
Bc2 code2 0 V={vdd*(floor(v(codev)/4+0.001)-2*floor(v(codev)/8+0.001))}
Bc1 code1 0 V={vdd*(floor(v(codev)/2+0.001)-2*floor(v(codev)/4+0.001))}
Bc0 code0 0 V={vdd*(floor(v(codev)+0.001)-2*floor(v(codev)/2+0.001))}
Vr2 rtrim2 0 {r2*vdd}
Vr1 rtrim1 0 {r1*vdd}
Vr0 rtrim0 0 {r0*vdd}
Xbias vdd 0 vdd ib0 ib1 ib_dtc ib3 vmid bias
Vl0 ib0 0 0.6
Vl1 ib1 0 0.6
Vl3 ib3 0 0.6
Xdtc vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib_dtc dtc_ready dtc
Cload out 0 50f
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
op
let vdv = v(vdd)
set vddv = "$&vdv"
set rt = -1
set fsp = 0
set k = 0
repeat 8
  let r2v = floor($k/4) * $vddv
  let r1v = (floor($k/2) - 2*floor($k/4)) * $vddv
  let r0v = ($k - 2*floor($k/2)) * $vddv
  alter vr2 dc = $&r2v
  alter vr1 dc = $&r1v
  alter vr0 dc = $&r0v
  tran 1p 14n 0 10p
  let vh = v(vdd)[0]/2
  let a1 = -1
  let a2 = -1
  meas tran a1 trig v(in) val=$&vh rise=1 targ v(out) val=$&vh rise=1
  meas tran a2 trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
  echo "DTC_FS $k $&a1 $&a2"
  let fs = a2 - a1
  * 587.6 ps: 16 T_LO(1750 MHz) 255 / 3968
  if fs ge 587.6e-12
    if $rt < 0
      set rt = $k
      set fsp = "$&fs"
    end
  end
  if $k = 7
    if $rt < 0
      set rt = 7
      set fsp = "$&fs"
    end
  end
  let kn = $k + 1
  set k = "$&kn"
end
if rtforce >= 0
  let rtf = rtforce
  set rt = "$&rtf"
end
let r2v = floor($rt/4) * $vddv
let r1v = (floor($rt/2) - 2*floor($rt/4)) * $vddv
let r0v = ($rt - 2*floor($rt/2)) * $vddv
alter vr2 dc = $&r2v
alter vr1 dc = $&r1v
alter vr0 dc = $&r0v
echo "DTC_RTRIM $rt $fsp"
tran 1p 158n 0 10p
let vh = v(vdd)[0]/2
meas tran d1 trig v(in) val=$&vh rise=1 targ v(out) val=$&vh rise=1
meas tran d2 trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
meas tran d3 trig v(in) val=$&vh rise=3 targ v(out) val=$&vh rise=3
meas tran d4 trig v(in) val=$&vh rise=4 targ v(out) val=$&vh rise=4
meas tran d5 trig v(in) val=$&vh rise=5 targ v(out) val=$&vh rise=5
meas tran d6 trig v(in) val=$&vh rise=6 targ v(out) val=$&vh rise=6
meas tran d7 trig v(in) val=$&vh rise=7 targ v(out) val=$&vh rise=7
meas tran d8 trig v(in) val=$&vh rise=8 targ v(out) val=$&vh rise=8
meas tran d9 trig v(in) val=$&vh rise=9 targ v(out) val=$&vh rise=9
meas tran d10 trig v(in) val=$&vh rise=10 targ v(out) val=$&vh rise=10
meas tran d11 trig v(in) val=$&vh rise=11 targ v(out) val=$&vh rise=11
meas tran d12 trig v(in) val=$&vh rise=12 targ v(out) val=$&vh rise=12
meas tran d13 trig v(in) val=$&vh rise=13 targ v(out) val=$&vh rise=13
meas tran d14 trig v(in) val=$&vh rise=14 targ v(out) val=$&vh rise=14
meas tran d15 trig v(in) val=$&vh rise=15 targ v(out) val=$&vh rise=15
meas tran d16 trig v(in) val=$&vh rise=16 targ v(out) val=$&vh rise=16
meas tran d17 trig v(in) val=$&vh rise=17 targ v(out) val=$&vh rise=17
meas tran d18 trig v(in) val=$&vh rise=18 targ v(out) val=$&vh rise=18
meas tran d19 trig v(in) val=$&vh rise=19 targ v(out) val=$&vh rise=19
meas tran ib find i(vl0) at=150n
echo "DTC_DONE"
.endc
.end
