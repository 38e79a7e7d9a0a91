* model bench: the detector's small-signal gain and static offset with the pump, pfd + cp leaves
* Detector and pump (code 8, 20 uA into ib as the bias block gives it) with ideal 120 MHz edges,
* out into the drawn filter (lpf leaf) at 0.9 V, as the loop loads the pump: the preset holds the
* filter at vmid = 0.9 V through the operating point and is released at 1 ns; the pump's charge is
* read in the 0 V source between its out and the filter's cpout. (Into an ideal 0.9 V source the
* pump's charge read k_pd 0.99-1.06 against 0.82-0.89 into the filter in the pfdcp bench, and its
* static offset differed too: notes offset-pump-vctrl, model-bw-low.) fb delayed against ref by -20, 0 and +20 ps for 4 cycles each; bench/model.py
* integrates the current into out2 over the last 3 cycles of each (trapezoids on the simulator's own
* time points, the rule trap integrates by: ngspice's meas integ read 5 % off that here, and its
* two-cycle window disagreed with its own one-cycle windows by 0.9 fC) (the charge per cycle settles within the first cycle after a change:
* at tt, cycles 1-11 of a 12-cycle first segment read -6.27 to -6.42 fC, the first after a step
* 0.3 fC off the next). bench/model.py fits charge per cycle against delay: k_pd (share of Icp per second of
* delay, the slope over Icp) and the static offset (the delay at zero charge) [DR-14].
* The detector's reset pulse (up and dn both high, at vdd/2) is read in the 0 ps cycles.
* Trap, 2 ps steps, 10 ps at most: the charge of a 20 ps error is a few fC against the ~30 fC the
* pump moves up and down in each reset pulse, and coarser steps were seen to move it by 15 %.
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
.param fref=120e6
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vdly dly 0 pwl(0 -20 33.333n -20 33.334n 0 66.666n 0 66.667n 20)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*fref-0.25))))
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-v(dly)*1e-12)*fref-0.25))))
Vhi hi 0 {vdd}
Xpfd vdd 0 ref fb pup pupb pdn pdnb 0 pfd
Xcp2 vdd 0 pup pupb pdn pdnb out2 hi 0 0 0 ib cp
Vo2 out2 lin 0
Vvm vm 0 0.9
Vpre pre 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xlpf 0 lin vctrl pre vm lpf
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
tran 2p 100.1n 0 10p
set wr_singlescale
wrdata pd.txt i(vo2) v(pup) v(pdn)
echo "PD_DONE"
.endc
.end
