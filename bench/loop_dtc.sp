* loop bench deck: the DTC's delay at one code and range trim, fed by the bias block as the IP
* wires it (bias ib2 -> dtc ib) [design review DR-13], for the loop's gain-word preset.
* bench/loop.py writes loop_dtc.inc (the corner's models, the leaves, .param code and rtrim bits)
* and reads RESULT: the time of the input's second rising edge and of the output's.
* The bias block's other outputs sink into 0.6 V, where the users' diode-connected nfets sit
* (as the bias bench loads them). The input is the divider's edge at 120 MHz; the output carries
* fb's load in the IP (detector, sign flop and wiring, 10 fF). The DTC's slow bias filter starts
* at its DC value from the operating point (Newton converges here with no shunt), and RESULT_IBF
* gives that value along the filter (ibm1, ibm2, ibm3, ibf) for bench/loop_tr.sp, whose whole-IP
* operating point needs rshunt and would put a 1 GOhm leak on this filter of tens of MOhm.
* Runs as it stands from a folder holding loop_dtc.inc.
.include loop_dtc.inc
.options method=trap

Vdd  vdd 0 {vdd}
Een  en 0 vdd 0 1
Xbias vdd 0 en ib0 ib1 ib2 ib3 vmid bias
Vl0  ib0 0 0.6
Vl1  ib1 0 0.6
Vl3  ib3 0 0.6
Ec7  code7 0 vdd 0 {c7}
Ec6  code6 0 vdd 0 {c6}
Ec5  code5 0 vdd 0 {c5}
Ec4  code4 0 vdd 0 {c4}
Ec3  code3 0 vdd 0 {c3}
Ec2  code2 0 vdd 0 {c2}
Ec1  code1 0 vdd 0 {c1}
Ec0  code0 0 vdd 0 {c0}
Er2  rtrim2 0 vdd 0 {r2}
Er1  rtrim1 0 vdd 0 {r1}
Er0  rtrim0 0 vdd 0 {r0}
Vin  in 0 PULSE(0 {vdd} 1n 40p 40p {tref/2-40p} {tref})
Xd   vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib2 ready dtc
Cl   out 0 10f

* 2 ps steps: the delay to a small fraction of the 2.4 ps LSB
.csparam vhalf={vdd/2}
.tran 2p {2n+2*tref} 0 2p
.control
set num_threads=1
run
let tin = -1
let tout = -1
meas tran tin when v(in)=$&vhalf rise=2
meas tran tout when v(out)=$&vhalf rise=2
echo RESULT $&tin $&tout
let v1 = -1
let v2 = -1
let v3 = -1
let vf = -1
meas tran v1 find v(xd.ibm1) at=1n
meas tran v2 find v(xd.ibm2) at=1n
meas tran v3 find v(xd.ibm3) at=1n
meas tran vf find v(xd.ibf) at=1n
echo RESULT_IBF $&v1 $&v2 $&v3 $&vf
quit
.endc
.end
