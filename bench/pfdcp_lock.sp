* pfdcp bench, deck 5 of 5: detector, pump and drawn filter closed around a behavioural divided
* oscillator (pfd, cp, lpf leaves; code 8). Run from a signoff run folder (header.spice and
* cells.spice there); bench/pfdcp.py sets kfb, lag and cload and reads lock.txt.
* fb's phase (cycles) integrates kfb (vctrl - vlock), kfb = K_VCO / (2 N) with K_VCO from deck 4
* and N = 15; the filter is preset to vlock until 20 ns, fb starting late by lag (the open-loop
* offset from deck 3), so the loop starts near its equilibrium. The loop holds vctrl at vlock and
* settles to its own static phase offset (pump mismatch, reset pulse, switching charge). The last
* 20 reference cycles (of 0.8 us) go to lock.txt; pfdcp.py takes the 120 MHz component of vctrl
* there for the reference spur. Time step: trap with reltol 1e-4, trtol 1 and a 20 ps ceiling, 0.8 us:
* at tt the spur agreed within 0.03 dB with 1.6 us at default tolerances and a 10 ps ceiling
* (-90.59 against -90.57 dBc; 26-50 against 101 CPU s; doc/notes/pfdcp-bench-cost.md). ref and fb edges come from the same tanh of a sine: identical
* shapes, 10-90 % about 35 ps. The detector has its own supply (vddp) for its current.
.include header.spice
.include cells.spice
.param fref=120e6 vlock=0.9 kfb=2.12e6 lag=0 cload=14f
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Iib vdd ib 20u
Vmid vmid 0 {vlock}
Vpre preset 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bdph 0 dph I=(time>20n ? 1 : 0)*kfb*(v(vctrl)-vlock)
Cdph dph 0 1
Rdph dph 0 1e12
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref+v(dph)-lag*fref-0.25))))
Xpfd vddp 0 ref fb up upb dn dnb preset pfd
Xcp vdd 0 up upb dn dnb cpout vdd 0 0 0 ib cp
Xlpf 0 cpout vctrl preset vmid lpf
Cvco vctrl 0 {cload}
.option method=trap reltol=1e-4 trtol=1
.control
set num_threads=1
tran 2p 0.8u 0.633333u 20p
linearize
wrdata lock.txt v(vctrl) v(up) v(dn) v(ref) v(cpout) i(vdd) i(vddp) v(fb)
echo "LOCK_DONE"
.endc
.end
