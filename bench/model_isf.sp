* model bench, noise: the oscillator's impulse sensitivity function by small charge kicks
* vco (core + pi coil) as the model bench's tuning deck loads it (div2 input, 25 fF a
* side; 20 uA into ib), vctrl held at a channel's lock voltage in that channel's band.
* A 100 ps kick starts the tank; after tset the amplitude has settled and a floating current
* source across the tank (into xp, out of xn) gives one triangular charge kick every tkick:
* tkick = m cycles plus 1/k of a cycle, so the kicks walk once through the cycle's phase
* (k = 20 kicks in one transient). Each kick carries dq = ikick x 2 ps, about 1 % of the tank's
* charge swing, small enough to stay linear, large enough against the step's phase error.
* The same deck with ikick = 0 is the unkicked run: its source keeps the same breakpoints, so
* both runs take the same time points up to the first kick. bench/model.py (noise.measure)
* writes the parameters below into its copy and reads isf.txt: the phase step of each kick,
* kicked minus unkicked zero crossings, gives Gamma at the kick's phase.
* After the kicks (unkicked run only, steps = 1; the kicked run stops there) six current steps,
* one at a time, each on for tson and tsgap apart: into the tail node s, the centre tap p and the
* tuning nodes a, ah, am, a2 (the follower and resistor network that drive the varactors from
* vctrl); each node's voltage and the frequency before and at the end of each step give the
* oscillator's quasi-static sensitivities (Hz per A into s; Hz per V at p, a, ah, am, a2).
* Sizes: 50 uA is 2 % of the tail; p is low impedance (200 uA); a, a2 are follower outputs
* (10 uA); ah and am hang on the tens of kohm of R0 and R1 (2 uA).
* Trap, 200 steps a cycle at 3.6 GHz (Known on this machine, ngspice: 200 for jitter).
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param band=8 vc=0.9 ikick=2.5m f0=3.6e9 steps=1
.param tset=12n m=11 k=20 nk=20 tson=6n tsgap=9n
.param tkick={(m+1/k)/f0} tsteps={tset+(nk+0.5)*tkick} tstop={tsteps+steps*(2n+6*tsgap)}
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
Vdd vdd 0 {vdd}
Vc vctrl 0 {vc}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib vco_ready vco
* div2 input 25 fF a side; the core's own wiring is in its extracted netlist (the short route on to
* div2, undrawn, is not counted)
Clp xp 0 25f
Cln xn 0 25f
Istart 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
* the kicks: 2 ps up, 2 ps down, dq = ikick * 2 ps (5 fC at 2.5 mA)
Ikick xn xp pulse(0 {ikick} {tset} 2p 2p 0.01p {tkick})
* the steps: s, p, a, ah, am, a2, the first 2 ns after the kicks' end
Iss 0 xvco.xcore.s pulse(0 50u {tsteps+2n} 20p 20p {tson} 1)
Isp 0 xvco.p pulse(0 200u {tsteps+2n+tsgap} 20p 20p {tson} 1)
Isa 0 xvco.xcore.a pulse(0 10u {tsteps+2n+2*tsgap} 20p 20p {tson} 1)
Isah 0 xvco.xcore.ah pulse(0 2u {tsteps+2n+3*tsgap} 20p 20p {tson} 1)
Isam 0 xvco.xcore.am pulse(0 2u {tsteps+2n+4*tsgap} 20p 20p {tson} 1)
Isa2 0 xvco.xcore.a2 pulse(0 10u {tsteps+2n+5*tsgap} 20p 20p {tson} 1)
.option method=trap
.tran 1.39p {tstop} 0 1.39p
.control
set num_threads=1
set ngbehavior=hsa
set wr_singlescale
run
let vd = v(xp) - v(xn)
wrdata isf.txt vd v(xp) v(xn) v(xvco.p) v(xvco.xcore.a) v(xvco.xcore.ah) v(xvco.xcore.am) v(xvco.xcore.a2)
echo "ISF_DONE"
.endc
.end
