* model bench, noise: the oscillator's impulse sensitivity function by small charge kicks
* vco (core + pi coil) as the model bench's tuning deck loads it (div2 input and wiring, 65 fF a
* side; 20 uA into ib), vctrl held at a channel's lock voltage in that channel's band.
* A 100 ps kick starts the tank; after tset the amplitude has settled and a floating current
* source across the tank (into xp, out of xn) gives one triangular charge kick every tkick:
* tkick = m cycles plus 1/k of a cycle, so the kicks walk once through the cycle's phase
* (k = 24 kicks in one transient). Each kick carries dq = ikick x 2 ps, about 1 % of the tank's
* charge swing, small enough to stay linear, large enough against the step's phase error.
* The same deck with ikick = 0 is the unkicked run: its source keeps the same breakpoints, so
* both runs take the same time points up to the first kick. bench/model.py (noise.measure)
* writes the parameters below into its copy and reads isf.txt: the phase step of each kick,
* kicked minus unkicked zero crossings, gives Gamma at the kick's phase.
* Trap, 200 steps a cycle at 3.6 GHz (known-here: 200 for jitter).
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param band=8 vc=0.9 ikick=2.5m f0=3.6e9
.param tset=12n m=11 k=24 nk=24
.param tkick={(m+1/k)/f0} tstop={tset+(nk+0.5)*tkick}
.param b3={floor(band/8)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
Vdd vdd 0 {vdd}
Vc vctrl 0 {vc}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib vco
* div2 input 25 fF + wire estimate 20 fF, doubled before layout: 65 fF a side
Clp xp 0 65f
Cln xn 0 65f
Istart 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
* the kicks: 2 ps up, 2 ps down, dq = ikick * 2 ps (5 fC at 2.5 mA)
Ikick xn xp pulse(0 {ikick} {tset} 2p 2p 0.01p {tkick})
.option method=trap
.tran 1.39p {tstop} 0 1.39p
.control
set num_threads=1
set ngbehavior=hsa
set wr_singlescale
run
let vd = v(xp) - v(xn)
wrdata isf.txt vd v(xp) v(xn) v(xvco.p)
echo "ISF_DONE"
.endc
.end
