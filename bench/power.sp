* power bench deck: supply power of the whole analog IP (spice/pll_top.spice, every block on
* transistors) in lock, with the loop closed through the accumulator (rtl/accum.sv, d_cosim), on
* channel 1776 MHz (N = 14.8: nint 14, frac 52429), over ten reference cycles (120 MHz).
*
* One run in five phases, steered by its .control section (stop, alter, resume):
*   A  vctrl, the pump node and C1 held at v1 (1 Ohm switches to vhold), no reference: the LO
*      frequency f1 from 16 LO periods after ta0;
*   B  the hold stepped to v2: f2 the same way after tb0;
*   C  the hold stepped to vc, interpolated from (v1, f1) and (v2, f2) to the channel: the LO
*      frequency fc there; at its end the DTC's step on the IP as wired (its delay from div to fb
*      against the code it held, over the divider edges so far) sets the accumulator's gain word,
*      16 T_LO / LSB (the LMS, not in this run, would trim it) [DR-13];
*   D  one secant step from vc to the lock voltage vl: the LO frequency there (the check of vl)
*      and the third fb edge after the gain word was set, the first whose code the new word
*      formed (rtl/accum.sv's pipeline: the code at fb edge n is the product formed at edge n-2);
*   E  the reference placed on that fb grid, its first rising edge lag_ps after an fb edge
*      (fb first: a detector left with dn set by the open phases is then cleared by that edge,
*      never left one edge ahead); the hold released 0.5 ns after the reference's first edge,
*      so the loop runs closed from the lock state; the run ends 11 reference periods later.
* The supply current of Vdd, averaged over the ten reference periods from the second reference
* edge, is the analog supply power; bench/power.py reads the edges of ref and fb and vctrl over
* the same window from power.dat and judges lock there (its header states the rule).
*
* Runs as it stands from a folder holding power.inc and accum.vvp (iverilog -g2012 -o accum.vvp
* rtl/accum.sv). power.inc holds the corner's models (.lib or the signoff header), the leaves'
* netlists, spice/coil.spice, spice/vco.spice and spice/pll_top.spice, and the line
*   .param vdd=1.8 band=8 v1=0.6 v2=0.9 fch=1776e6 gain0=3451
* (bench/power.py writes it; gain0, the gain word of phases A-C, is 16 T_LO / 2.61 ps, the loop
* bench's DTC step at range trim 3, tt).
.include power.inc
.options method=trap

Vdd   vdd 0 {vdd}
Ven   en 0 {vdd}
Vpre  preset 0 0
* band from the param (bit i of band); icp 8 and saff trim 8, the mid codes; range trim 3, the one
* the logic's rule picks at tt (rtl/lms.sv; the loop bench's DTC preset at 0187532)
Vb3   band3 0 {vdd*floor(band/8)}
Vb2   band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   band0 0 {vdd*(band-2*floor(band/2))}
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vrt2  rtrim2 0 0
Vrt1  rtrim1 0 {vdd}
Vrt0  rtrim0 0 {vdd}
Vtr3  trim3 0 {vdd}
Vtr2  trim2 0 0
Vtr1  trim1 0 0
Vtr0  trim0 0 0

Xtop  vdd 0 ref en preset lo_ip lo_in lo_qp lo_qn
+     band3 band2 band1 band0 icp3 icp2 icp1 icp0 rtrim2 rtrim1 rtrim0 trim3 trim2 trim1 trim0
+     code7 code6 code5 code4 code3 code2 code1 code0 mod1 mod0 fb sign vctrl
+     0 0 ref_d fb_d ready pll_top
* pre_lvl tied low (level 0, the filter's own preset to vmid; preset is low here anyway); ref_d and
* fb_d, the lock detector's delay lines, drive 2 fF each, a flop's clock pin (the logic's power is
* the logic method's)
Crd   ref_d 0 2f
Cfd   fb_d 0 2f
* the mixers' load on each LO output
Cip   lo_ip 0 100f
Cin   lo_in 0 100f
Cqp   lo_qp 0 100f
Cqn   lo_qn 0 100f

* the hold: vctrl, the pump node and C1 tied to vhold through 1 Ohm while hctl is 1, 1 TOhm
* after; the pump's current while the reference is absent flows into vhold, not into C1
Vhold vhold 0 {v1}
Vhctl hctl 0 1
.model swh sw vt=0.5 vh=0 ron=1 roff=1e12
Shv   vctrl vhold hctl 0 swh
Shp   xtop.cpout vhold hctl 0 swh
Shc   xtop.xlpf.nc1 vhold hctl 0 swh
* the DTC's bias filter (four 0.42/10 um triode nfets into 14 pF, tens of us) bypassed with the
* hold: its nodes tied to the ib pin, their DC value, where the operating point does not reliably
* leave them (a transient fallback of 10 us cannot settle them; without this the deck's first run
* stepped 7.4 ps a code, not 2.4); the bypass the architecture asks of the DTC, here on the bench
* (doc/notes/dtc-bias-filter-startup.md); released with the hold
Sdf1  xtop.xdtc.ibm1 xtop.ib_dtc hctl 0 swh
Sdf2  xtop.xdtc.ibm2 xtop.ib_dtc hctl 0 swh
Sdf3  xtop.xdtc.ibm3 xtop.ib_dtc hctl 0 swh
Sdf4  xtop.xdtc.ibf xtop.ib_dtc hctl 0 swh
* the oscillator's tail-gate filter likewise (four 0.42/10 um triode nfets into 3.6 pF, tau about
* 6 us): the deck's 10 us transient fallback ended with ibf 28 mV under ib_vco on the extracted core
* at tt (the bypass's opening kick, and the chain still charging), so the LO ran about 10 MHz under
* the loop bench's at the same vctrl; tied to ib_vco, their DC value, and released with the hold,
* as the loop bench holds them at theirs
Svf1  xtop.xvco.xcore.rf1 xtop.ib_vco hctl 0 swh
Svf2  xtop.xvco.xcore.rf2 xtop.ib_vco hctl 0 swh
Svf3  xtop.xvco.xcore.rf3 xtop.ib_vco hctl 0 swh
Svf4  xtop.xvco.xcore.ibf xtop.ib_vco hctl 0 swh

* reference: 120 MHz CMOS, 20 ps edges; off (first edge at 1 s) until phase E places it
Vref  ref 0 PULSE(0 {vdd} 1 20p 20p 4.14667n 8.33333n)

* accumulator through d_cosim, clocked by fb; reset before the first fb edge
Vrst  rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})
Aacb  [fb rst_n] [dfb drst] acc_in
.model acc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* accum's pipeline loads on fb edges while rst_n is low (rtl/accum.sv, "Registers"); the
* reset lies before the first fb edge, so the logic's clock is (fb AND rst_n) OR NOT rst_n:
* fb masked 1 ps after rst_n falls, high 5 ps after, so one rising edge in the reset
* whatever fb's level, and fb itself once rst_n is high
Aprg  [dfb drst] dfbg pre_and
.model pre_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Aprn  drst dnrst pre_inv
.model pre_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
Apre  [dfbg dnrst] dfbp pre_or
.model pre_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Adhi  dhi acc_hi
.model acc_hi d_pullup
Adlo  dlo acc_lo
.model acc_lo d_pulldown
* the gain word (1/16 code per LO period, rtl/accum.sv) from twelve level sources, so that the
* run can set it from the DTC step it measures on the IP as wired (phase C); it starts at gain0
Vg11  g11 0 {vdd*(floor(gain0/2048)-2*floor(gain0/4096))}
Vg10  g10 0 {vdd*(floor(gain0/1024)-2*floor(gain0/2048))}
Vg9   g9 0 {vdd*(floor(gain0/512)-2*floor(gain0/1024))}
Vg8   g8 0 {vdd*(floor(gain0/256)-2*floor(gain0/512))}
Vg7   g7 0 {vdd*(floor(gain0/128)-2*floor(gain0/256))}
Vg6   g6 0 {vdd*(floor(gain0/64)-2*floor(gain0/128))}
Vg5   g5 0 {vdd*(floor(gain0/32)-2*floor(gain0/64))}
Vg4   g4 0 {vdd*(floor(gain0/16)-2*floor(gain0/32))}
Vg3   g3 0 {vdd*(floor(gain0/8)-2*floor(gain0/16))}
Vg2   g2 0 {vdd*(floor(gain0/4)-2*floor(gain0/8))}
Vg1   g1 0 {vdd*(floor(gain0/2)-2*floor(gain0/4))}
Vg0   g0 0 {vdd*(gain0-2*floor(gain0/2))}
Agb   [g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0]
+     [dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0] acc_in
* inputs: clk rst_n nint[4:0]=14 frac[15:0]=52429 gain[11:0]
Aacc  [dfbp drst dlo dhi dhi dhi dlo
+      dhi dhi dlo dlo dhi dhi dlo dlo dhi dhi dlo dlo dhi dhi dlo dhi
+      dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0]
+     [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 drh] acc_rtl
.model acc_rtl d_cosim simulation="ivlng" sim_args=["accum.vvp"] delay=0.3e-9
Aaco  [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+     [mod1 mod0 code7 code6 code5 code4 code3 code2 code1 code0] acc_out
.model acc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* phase times: the oscillator starts from the operating point by about 10 ns; each hold step
* settles within 3 ns (source followers drive the varactors); 16 LO periods are 9 ns
.csparam vdd={vdd}
.csparam v1={v1}
.csparam v2={v2}
.csparam fch={fch}
.csparam ta0=12n
.csparam tb0=25n
.csparam tc0=38n
.csparam td0=51n
.csparam lag=15p
.csparam tref=8.33333n
* 5.5 ps steps: 50 a cycle of the 3.6 GHz oscillator, as the loop bench
.tran 5.5p 400n 0 5.5p
.save v(ref) v(fb) v(lo_ip) v(vctrl) i(Vdd) v(xtop.div)
+     v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
set num_threads=1
* the operating point: where Newton fails, a transient with the sources on (10 us)
optran 1 1 1 100n 10u 0
* each measure preset to an impossible value: a failed meas keeps its old one
let vhalf = vdd / 2
let a1 = -1
let a17 = -1
let b1 = -1
let b17 = -1
let c1 = -1
let c17 = -1
let e1 = -1
let e17 = -1
let tfb = -1
let tr2 = -1
let idd = 1
let vcw = -1

* phase A: hold at v1
let tstopa = tb0 - 3n
stop when time > $&tstopa
run
meas tran a1 when v(lo_ip)=$&vhalf rise=1 from=$&ta0
meas tran a17 when v(lo_ip)=$&vhalf rise=17 from=$&ta0
if a1 <= 0 | a17 <= a1
  echo power.sp: phase A: LO edges not found
  quit 1
end
let f1 = 16 / (a17 - a1)

* phase B: hold at v2
delete all
alter vhold = $&v2
let tstopb = tc0 - 3n
stop when time > $&tstopb
resume
meas tran b1 when v(lo_ip)=$&vhalf rise=1 from=$&tb0
meas tran b17 when v(lo_ip)=$&vhalf rise=17 from=$&tb0
if b1 <= 0 | b17 <= b1
  echo power.sp: phase B: LO edges not found
  quit 1
end
let f2 = 16 / (b17 - b1)

* phase C: hold at the interpolated lock voltage
let vc = v1 + (fch - f1) * (v2 - v1) / (f2 - f1)
echo RESULT_OPEN $&f1 $&f2 $&vc
if vc < 0.3 | vc > 1.5
  echo power.sp: lock voltage $&vc outside 0.3-1.5 V
  quit 1
end
delete all
alter vhold = $&vc
let tstopc = td0 - 3n
stop when time > $&tstopc
resume
meas tran c1 when v(lo_ip)=$&vhalf rise=1 from=$&tc0
meas tran c17 when v(lo_ip)=$&vhalf rise=17 from=$&tc0
if c1 <= 0 | c17 <= c1
  echo power.sp: phase C: LO edges not found
  quit 1
end
let fc = 16 / (c17 - c1)
let tnow0 = time[length(time) - 1]

* the DTC's step on the IP as wired: its delay (div to fb, rising edges) against the code it
* held at each div edge from 10 ns (the divider running) to the end of phase C, least squares;
* the gain word is then 16 T_LO / LSB at the channel, set before phase D
let nd = 0
let dly = vector(8)
let cod = vector(8)
let k = 1
let tlast = tnow0 - 2n
while k <= 8
  let tdv = -1
  let tfk = -1
  meas tran tdv when v(xtop.div)=$&vhalf rise=$&k from=10n
  if tdv < 0 | tdv > tlast
    break
  end
  meas tran tfk when v(fb)=$&vhalf rise=1 from=$&tdv
  let tcs = tdv - 0.1n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    let cb = -1
    meas tran cb find v(code$bit) at=$&tcs
    let code = 2 * code + (cb gt vhalf)
  end
  let dly[nd] = tfk - tdv
  let cod[nd] = code
  let nd = nd + 1
  let k = k + 1
end
if nd < 3
  echo power.sp: phase C: $&nd divider edges for the DTC step, 3 needed
  quit 1
end
let dd = dly[0,nd-1]
let cc = cod[0,nd-1]
let cm = mean(cc)
let dm = mean(dd)
let sxx = -1
let lsb = -1
let gain = -1
let sxx = mean((cc - cm) * (cc - cm)) * nd
if sxx < 100
  echo power.sp: phase C: the codes held span too little for the DTC step
  quit 1
end
let lsb = mean((cc - cm) * (dd - dm)) * nd / sxx
if lsb <= 0
  echo power.sp: phase C: DTC step $&lsb not positive
  quit 1
end
let gain = floor(16 / fch / lsb + 0.5)
if gain < 1
  echo power.sp: phase C: gain word $&gain
  quit 1
end
if gain > 4095
  let gain = 4095
end
echo RESULT_DTC $&lsb $&gain $&nd
echo RESULT_DTC_CODES $&cc
echo RESULT_DTC_DELAYS $&dd
let gb = vdd * (floor(gain / 2048) - 2 * floor(gain / 4096))
alter vg11 = $&gb
let gb = vdd * (floor(gain / 1024) - 2 * floor(gain / 2048))
alter vg10 = $&gb
let gb = vdd * (floor(gain / 512) - 2 * floor(gain / 1024))
alter vg9 = $&gb
let gb = vdd * (floor(gain / 256) - 2 * floor(gain / 512))
alter vg8 = $&gb
let gb = vdd * (floor(gain / 128) - 2 * floor(gain / 256))
alter vg7 = $&gb
let gb = vdd * (floor(gain / 64) - 2 * floor(gain / 128))
alter vg6 = $&gb
let gb = vdd * (floor(gain / 32) - 2 * floor(gain / 64))
alter vg5 = $&gb
let gb = vdd * (floor(gain / 16) - 2 * floor(gain / 32))
alter vg4 = $&gb
let gb = vdd * (floor(gain / 8) - 2 * floor(gain / 16))
alter vg3 = $&gb
let gb = vdd * (floor(gain / 4) - 2 * floor(gain / 8))
alter vg2 = $&gb
let gb = vdd * (floor(gain / 2) - 2 * floor(gain / 4))
alter vg1 = $&gb
let gb = vdd * (gain - 2 * floor(gain / 2))
alter vg0 = $&gb

* phase D: one secant step from vc and the nearer of v1 and v2 (the tuning curve bends)
let vn = v1
let fn = f1
if abs(v2 - vc) < abs(v1 - vc)
  let vn = v2
  let fn = f2
end
let vl = vc + (fch - fc) * (vc - vn) / (fc - fn)
echo RESULT_SECANT $&fc $&vl
if vl < 0.3 | vl > 1.5
  echo power.sp: lock voltage $&vl outside 0.3-1.5 V
  quit 1
end
delete all
alter vhold = $&vl
* until the third fb edge after the word was set (at tnow0): accum forms the product for an edge
* two edges ahead, so the first two fb edges after tnow0 still carry the old word's code (with
* a word 20 % off, r x 139 ps off: the reference was placed up to 53 ps from fb at 9a0f348,
* doc/notes/loop-power-grid-word.md)
let tstope = tnow0 + 3 * tref + 0.5n
if tstope < td0 + 10n
  let tstope = td0 + 10n
end
stop when time > $&tstope
resume
meas tran e1 when v(lo_ip)=$&vhalf rise=1 from=$&td0
meas tran e17 when v(lo_ip)=$&vhalf rise=17 from=$&td0
if e1 <= 0 | e17 <= e1
  echo power.sp: phase D: LO edges not found
  quit 1
end
let fl = 16 / (e17 - e1)
* the third fb rising edge after the word was set (one falls in every 8.3 ns: it lies within
* three periods and 0.5 ns of tnow0)
let tnow = time[length(time) - 1]
meas tran tfb when v(fb)=$&vhalf rise=3 from=$&tnow0
if tfb <= 0 | tfb > tnow
  echo power.sp: phase D: no third fb edge after the gain word was set
  quit 1
end
echo RESULT_GRID $&fl $&tfb $&tnow

* phase E: the reference on fb's grid, lag after fb's first edge after the pause (0.2 ns of
* room); the hold released 0.5 ns after the reference's first edge; eleven reference periods on
* (the pulse crosses vdd/2 10 ps after it starts)
let tr1 = tfb + tref + lag - 10p
if tr1 < tnow + 0.2n
  let tr1 = tr1 + tref
end
let pw = tref / 2 - 20p
alter @vref[pulse] = [ 0 $&vdd $&tr1 20p 20p $&pw $&tref ]
let trel = tr1 + 0.5n
delete all
stop when time > $&trel
resume
alter vhctl = 0
let tend = tr1 + 11 * tref + 0.5n
delete all
stop when time > $&tend
resume
meas tran tr2 when v(ref)=$&vhalf rise=2
if tr2 <= tr1
  echo power.sp: phase E: the reference's second edge not found
  quit 1
end
let tw = tr2 + 10 * tref
meas tran idd avg i(Vdd) from=$&tr2 to=$&tw
meas tran vcw avg v(vctrl) from=$&tr2 to=$&tw
echo RESULT_LOCK $&tr1 $&tr2 $&tw $&idd $&vcw
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.dat v(ref) v(fb) v(vctrl)
quit
.endc
.end
