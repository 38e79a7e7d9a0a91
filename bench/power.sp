* power bench deck: supply power of the whole analog IP (spice/pll_top.spice, every block on
* transistors) with the loop closed through the accumulator (rtl/accum.sv, d_cosim), channel
* 1776 MHz (N = 14.8: nint 14, frac 52429), over ten reference cycles (120 MHz).
* The run deck prepends the models (.lib at the corner), .temp, .param vdd, the leaf netlists,
* spice/coil.spice, spice/vco.spice and spice/pll_top.spice, as signoff does for deck benches.
* Two uses, set by the .param line below (bench/power.py rewrites only that line):
*   topen=1  vctrl forced to vc through 1 Ohm (loop open), ref held low: the LO frequency at vc
*            and the time of fb's second rising edge after 12 ns (the quick lock-voltage measurement);
*   topen=tref  vctrl forced to vc until the reference's first edge, then the loop closed and the
*            reference's first rising edge at tref (on fb's second rising edge after 12 ns in the open run): it starts
*            in lock, and the supply current is averaged over ten reference cycles from the third.
* Needs accum.vvp in the run folder (iverilog -g2012 -o accum.vvp rtl/accum.sv).
.param band=10 vc=0.9 topen=1 tref=1 tstop=30n
.options method=trap

Vdd   vdd 0 {vdd}
Ven   en 0 {vdd}
Vpre  preset 0 0
* band from the param (bit i of band); icp 8, rtrim 4, saff trim 8: the mid codes the loop uses
Vb3   band3 0 {vdd*floor(band/8)}
Vb2   band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   band0 0 {vdd*(band-2*floor(band/2))}
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vrt2  rtrim2 0 {vdd}
Vrt1  rtrim1 0 0
Vrt0  rtrim0 0 0
Vtr3  trim3 0 {vdd}
Vtr2  trim2 0 0
Vtr1  trim1 0 0
Vtr0  trim0 0 0

Xtop  vdd 0 ref en preset lo_ip lo_in lo_qp lo_qn
+     band3 band2 band1 band0 icp3 icp2 icp1 icp0 rtrim2 rtrim1 rtrim0 trim3 trim2 trim1 trim0
+     code7 code6 code5 code4 code3 code2 code1 code0 mod1 mod0 fb sign vctrl pll_top
* the mixers' load on each LO output
Cip   lo_ip 0 100f
Cin   lo_in 0 100f
Cqp   lo_qp 0 100f
Cqn   lo_qn 0 100f
* vctrl forced to vc (1 Ohm) until topen, then left to the loop (1 TOhm): the filter's capacitors
* are charged to vc through the operating point and the first cycles
Sf    vctrl vforce sctl 0 swf
Vsctl sctl 0 PWL(0 1 {topen} 1 {topen+10p} 0)
.model swf sw vt=0.5 vh=0 ron=1 roff=1e12
Vf    vforce 0 {vc}

* reference: 120 MHz CMOS, first rising edge at tref
Vref  ref 0 PULSE(0 {vdd} {tref} 20p 20p 4.14667n 8.33333n)

* accumulator through d_cosim, clocked by fb; reset before the first fb edge
Vrst  rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})
Aacb  [fb rst_n] [dfb drst] acc_in
.model acc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Adhi  dhi acc_hi
.model acc_hi d_pullup
Adlo  dlo acc_lo
.model acc_lo d_pulldown
* inputs: clk rst_n nint[4:0]=14 frac[15:0]=52429 gain[11:0]=3707 (16 T_LO / LSB, LSB 2.43 ps:
* the dtc bench's figure at tt; the code sequence, not its exact gain, sets the DTC's power)
Aacc  [dfb drst dlo dhi dhi dhi dlo
+      dhi dhi dlo dlo dhi dhi dlo dlo dhi dhi dlo dlo dhi dhi dlo dhi
+      dhi dhi dhi dlo dlo dhi dhi dhi dhi dlo dhi dhi]
+     [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 drh] acc_rtl
.model acc_rtl d_cosim simulation="ivlng" sim_args=["accum.vvp"] delay=0.3e-9
Aaco  [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+     [mod1 mod0 code7 code6 code5 code4 code3 code2 code1 code0] acc_out
.model acc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

* 5.5 ps steps: 50 a cycle of the 3.6 GHz oscillator, as the loop bench
.tran 5.5p {tstop} 0 5.5p
.save v(ref) v(fb) v(lo_ip) v(vctrl) i(Vdd)
.control
set num_threads=1
optran 1 1 1 100n 10u 0
run
* each measure preset to an impossible value: a failed meas keeps its old one
let t1 = -1
let t17 = -1
let tfb3 = -1
let tr3 = -1
let idd = 1
meas tran t1 when v(lo_ip)=0.9 rise=1 from=12n
meas tran t17 when v(lo_ip)=0.9 rise=17 from=12n
meas tran tfb3 when v(fb)=0.9 rise=2 from=12n
echo RESULT_LO $&t1 $&t17 $&tfb3
meas tran tr3 when v(ref)=0.9 rise=3
let tw = tr3 + 83.3333n
meas tran idd avg i(Vdd) from=$&tr3 to=$&tw
meas tran vcw avg v(vctrl) from=$&tr3 to=$&tw
echo RESULT_PWR $&tr3 $&tw $&idd $&vcw
quit
.endc
.end
