* port_headroom: node p, the tail's headroom, the clamp and the swing of the drawn oscillator core
* over the control range, in bands 0, 8 and 15 (porting report, doc/porting.md, change 2).
* Not a sign-off bench: `make porting` runs it from the project's root after `make layout`
* (`ngspice -b bench/port_headroom.sp` there); the kit's combined models at tt, 27 C, 1.8 V,
* loaded by $PDK_ROOT as bench/top_levels.sp loads the kit's files; the core is the project's own
* extraction (build/layout/vco_core.ext.spice, capacitance only), its coil spice/coil.spice.
* As bench/vco_ramp.sp: 25 fF of div2 input a side, 20 uA into ib, a 100 ps kick, vctrl at 0.30 V
* for 10 ns, then a ramp to 1.50 V in 100 ns (about 3.3 mV a cycle).
* Replicas read currents the extracted netlist does not name: each is a copy of a core device
* whose terminals follow the core's nodes through voltage sources (E), so it draws its current
* from the copy, not from the core:
*   MT1 copy  (nfet_01v8 4/0.5 x130, gate on ibf, drain on s)        the tail's current
*   MT1 at 0.6 V (the same gate, drain held at 0.6 V)               the tail in full saturation
*   MT2 copy  (nfet_01v8 4/0.5 x2, gate on a2, drain on s)           the second tail
*   MCL copy  (nfet_01v8_lvt 20/0.15, gate and drain on vdd, source on p)  the clamp's current
* Writes build/porting/headroom_b<band> (columns: t, vctrl, vd, p, s, i_mt1, i_mt1sat, i_mt2, i_clamp) and a
* RESULT line a band; port.py bins them by vctrl. Bounded by simulated time (110 ns a band),
* trap steps of 6.94 ps (40 a cycle at 3.6 GHz). CPU: about 20 s (session ngspice).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/layout/vco_core.ext.spice
.include spice/coil.spice
.param vdd=1.8 tset=10n tramp=100n
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 0.3 {tset} 0.3 {tset+tramp} 1.5)
Vs3 s3 0 1
Vs2 s2 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Eb3 band3 0 s3 0 {vdd}
Eb2 band2 0 s2 0 {vdd}
Eb1 band1 0 s1 0 {vdd}
Eb0 band0 0 s0 0 {vdd}
Ib vdd ib 20u
Xcore vdd 0 xp xn p vctrl band3 band2 band1 band0 ib ready vco_core
Xcoil xp xn p coil
Clp xp 0 25f
Cln xn 0 25f
Ik 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)

* replicas (their currents are the E sources' branch currents)
Es1  rs1 0 xcore.s 0 1
Ef1  rf1 0 xcore.ibf 0 1
XT1  rs1 rf1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=130
Vsat rsat 0 0.6
XT1s rsat rf1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=130
Es2  rs2 0 xcore.s 0 1
Ea2  ra2 0 xcore.a2 0 1
XT2  rs2 ra2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=2
Ep   rp 0 p 0 1
Vcl  rvd 0 {vdd}
XCL  rvd rvd rp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 m=1

.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
set wr_singlescale
foreach b 0 8 15
  if $b = 0
    alter vs3 dc = 0
  else
    alter vs3 dc = 1
  end
  if $b = 15
    alter vs2 dc = 1
    alter vs1 dc = 1
    alter vs0 dc = 1
  end
  tran 6.94p 110n 8n 6.94p
  let vd = v(xp) - v(xn)
  let i_mt1 = -i(Es1)
  let i_mt1sat = -i(Vsat)
  let i_mt2 = -i(Es2)
  let i_clamp = -i(Vcl)
  meas tran amp_lo max vd from=10n to=20n
  meas tran amp_hi max vd from=100n to=110n
  meas tran idd avg i(Vdd) from=10n to=110n
  set fn = build/porting/headroom_b$b
  wrdata $fn v(vctrl) vd v(p) v(xcore.s) i_mt1 i_mt1sat i_mt2 i_clamp
  echo RESULT $b $&amp_lo $&amp_hi $&idd
  destroy all
end
echo PORT_HEADROOM_DONE
.endc
.end
