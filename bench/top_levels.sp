* top bench: the preset level select and the lock detector's delay lines as pll_top wires them.
* Preset path: the bias block's vmid, prelvl's 7:16:7 string and switches, and the drawn filter
* (lpf), with the oscillator's measured vctrl load (13.7 fF, vco bench) on vctrl; the logic's
* pre_lvl sequence of the band's gain count at its timing (rtl/band_search.sv: SETTLE_LVL 64 ref
* cycles, then a 512-cycle count at each level): level 0 (vmid), 1 (0.42 V), 2 (1.38 V), 0.
* Delay lines: ref and fb each through two sky130hd dlygate4sd3_1 (the kit's cell netlist), each
* output into 2 fF (one flop's clock pin and a short wire), edges of 20 ps (ref) and 50 ps (fb).
* signoff supplies models, .temp, .param vdd and the cells bias, prelvl and lpf (run as signoff
* runs bench/bias.sp; not a sign-off bench: it has no entry in signoff/tanktune.toml).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tref=8.3333n

Vdd   vdd 0 pwl(0 0 10n {vdd})
* prelvl on a supply of its own: its current is the string's
Vddp  vddp 0 pwl(0 0 10n {vdd})
Een   en 0 vdd 0 1
Xbias vdd 0 en ib0 ib1 ib2 ib3 vmid bias
Vb0 ib0 0 0.6
Vb1 ib1 0 0.6
Vb2 ib2 0 0.6
Vb3 ib3 0 0.6

* the logic's preset and level select, at vdd; preset low from 13.2 us
Vpre  preset 0 pwl(0 {vdd} 13.2u {vdd} 13.201u 0)
* level 1 from 3.0 to 7.8 us, level 2 from 7.8 to 12.6 us (576 ref cycles each)
Vp0   pre_lvl0 0 pwl(0 0 3.0u 0 3.001u {vdd} 7.8u {vdd} 7.801u 0)
Vp1   pre_lvl1 0 pwl(0 0 7.8u 0 7.801u {vdd} 12.6u {vdd} 12.601u 0)
Xprl  vddp 0 preset pre_lvl1 pre_lvl0 pf vctrl prelvl
* the pump is off during preset: cpout has only the filter
Xlpf  0 cpout vctrl pf vmid lpf
Cvco  vctrl 0 13.7f

* delay lines: four ref periods from 20 ns, fb high for 2 ns from 1 ns after each ref edge
Vref  ref 0 PULSE(0 {vdd} 20n 20p 20p {tref/2-20p} {tref} 4)
Vfb   fb 0 PULSE(0 {vdd} 21n 50p 50p 1.95n {tref} 4)
Xr1   ref 0 0 vdd vdd rd1 sky130_fd_sc_hd__dlygate4sd3_1
Xr2   rd1 0 0 vdd vdd ref_d sky130_fd_sc_hd__dlygate4sd3_1
Xf1   fb 0 0 vdd vdd fd1 sky130_fd_sc_hd__dlygate4sd3_1
Xf2   fd1 0 0 vdd vdd fb_d sky130_fd_sc_hd__dlygate4sd3_1
Crd   ref_d 0 2f
Cfd   fb_d 0 2f

.option num_threads=1
.control
set num_threads=1
* 1 ps steps while the delay lines switch, then 2 ns
tran 1p 60n
let vh = vdd/2
* the second period's edges (the first settles the cells from the operating point)
meas tran tr0 when v(ref)=vh rise=2
meas tran tr1 when v(ref_d)=vh rise=1 from=tr0
meas tran tf0 when v(ref)=vh fall=1 from=tr0
meas tran tf1 when v(ref_d)=vh fall=1 from=tf0
meas tran ur0 when v(fb)=vh rise=2
meas tran ur1 when v(fb_d)=vh rise=1 from=ur0
meas tran uf0 when v(fb)=vh fall=1 from=ur0
meas tran uf1 when v(fb_d)=vh fall=1 from=uf0
let dref_rise_ns = (tr1 - tr0) * 1e9
let dref_fall_ns = (tf1 - tf0) * 1e9
let dfb_rise_ns = (ur1 - ur0) * 1e9
let dfb_fall_ns = (uf1 - uf0) * 1e9
echo "dref_rise_ns = $&dref_rise_ns"
echo "dref_fall_ns = $&dref_fall_ns"
echo "dfb_rise_ns = $&dfb_rise_ns"
echo "dfb_fall_ns = $&dfb_fall_ns"
tran 2n 15.2u
* level 0 (vmid) before the counts; each count's 512 cycles start 64 cycles after its level
meas tran vmid0 find v(vctrl) at=2.99u
meas tran lo_start find v(vctrl) at=3.533u
meas tran lo_mean avg v(vctrl) from=3.533u to=7.8u
meas tran lo_tap avg v(xprl.vlo) from=3.533u to=7.8u
meas tran hi_start find v(vctrl) at=8.333u
meas tran hi_mean avg v(vctrl) from=8.333u to=12.6u
meas tran hi_tap avg v(xprl.vhi) from=8.333u to=12.6u
meas tran hi_end find v(xprl.vhi) at=12.59u
meas tran lo_end find v(xprl.vlo) at=7.79u
meas tran stop_end find v(xprl.stop) at=12.59u
meas tran vmid1 find v(vctrl) at=13.133u
meas tran vmidb avg v(vmid) from=12.6u to=13.2u
meas tran pf0 find v(pf) at=2.99u
meas tran pf1 find v(pf) at=5u
meas tran pf2 find v(pf) at=10u
meas tran ilvl avg i(vddp) from=3.533u to=7.8u
meas tran ioff avg i(vddp) from=14u to=15.2u
* after preset falls the filter floats (pump off here): its drift is the switches' leakage
meas tran va find v(vctrl) at=13.7u
meas tran vb find v(vctrl) at=15.2u
let span_v = hi_mean - lo_mean
let string_ua = -ilvl * 1e6
let off_na = -ioff * 1e9
let drift_mv_us = (vb - va) * 1e3 / 1.5
echo "vmid_preset_v = $&vmid0"
echo "lo_start_v = $&lo_start"
echo "lo_mean_v = $&lo_mean"
echo "lo_tap_v = $&lo_tap"
echo "hi_start_v = $&hi_start"
echo "hi_mean_v = $&hi_mean"
echo "hi_tap_v = $&hi_tap"
echo "span_v = $&span_v"
echo "vmid_back_v = $&vmid1"
echo "vmid_bias_v = $&vmidb"
echo "pf_at_levels_012_v = $&pf0 $&pf1 $&pf2"
echo "string_ua = $&string_ua"
echo "string_off_na = $&off_na"
echo "drift_mv_us = $&drift_mv_us"
.endc
.end
