* loop bench deck: the oscillator's tail gate filter at DC (vco_core: rf1, rf2, rf3, ibf behind
* four triode nfets of about a MOhm each, into 3.6 pF; no DC current, so each sits at the ib
* diode's gate), fed by the bias block as the IP wires it (bias ib0 -> vco ib). Operating point
* only, with no shunt (Newton converges here): RESULT_VIBF gives the four nodes for
* bench/loop_tr.sp, whose whole-IP operating point needs rshunt = 1 GOhm, which would pull this
* filter low (at ss 13 mV, the tail 6.5 % low and the LO about 8 MHz off; doc/notes/loop-vco-tail-filter.md).
* The bias block's other outputs sink into 0.6 V, as in bench/loop_dtc.sp.
* Runs as it stands from a folder holding loop_vco_op.inc (the corner's models and the leaves).
.include loop_vco_op.inc
.include spice/coil.spice
.include spice/vco.spice
Vdd  vdd 0 {vdd}
Een  en 0 vdd 0 1
Xbias vdd 0 en ib0 ib1 ib2 ib3 vmid bias
Vl1  ib1 0 0.6
Vl2  ib2 0 0.6
Vl3  ib3 0 0.6
* band 8 at 0.9 V (the filter's DC value does not depend on them)
Vb3  band3 0 {vdd}
Vb2  band2 0 0
Vb1  band1 0 0
Vb0  band0 0 0
Vc   vctrl 0 0.9
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib0 ready vco
.control
set num_threads=1
op
echo RESULT_VIBF $&v(xvco.xcore.rf1) $&v(xvco.xcore.rf2) $&v(xvco.xcore.rf3) $&v(xvco.xcore.ibf)
quit
.endc
.end
