* model bench: every band's frequency at vctrl 0.9 V, in one run, by stepping the band [DR-10]
* vco (core + pi coil) as in bench/model_vco.sp (the div2 input, 25 fF a side; 20 uA
* into ib), vctrl held at 0.90 V. A 100 ps kick starts the tank in band 0; the band then steps
* 0, 1, ..., 15, one every 8 ns; bench/model.py takes each band's frequency as the mean of the
* cycles in the last 2 ns of its 8 ns. A band switch leaves the bank's switch nodes settling for
* some ns (at tt the frequency still moved up to 1.5 MHz between the last two 2 ns windows), and
* a run from the operating point at a fixed vctrl drifts down some 3 MHz over 20 ns (the tuning
* network settling), so the step run's levels differ from the ramps' by 0.4-5 MHz; bench/model.py
* uses only its differences between neighbouring bands.
* With the slow ramps of four bands (bench/model_vco.sp, bands 0, 5, 10 and 15) it gives every
* band's curve by the tank law (bench/model.py): 1/f^2 is linear in the tank capacitance, and a
* band adds its bank's capacitance at every vctrl.
* Trap, 50 steps a cycle at 3.6 GHz. Run from a signoff run folder (header.spice, cells.spice and
* spice/ there).
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param tset=8n tband=8n
Vdd vdd 0 {vdd}
Vc vctrl 0 0.9
* the band as a level: band k from tset + (k-1) tband (band 0 before tset), its bits below
Vband bandv 0 pwl(0 0 {tset} 0 {tset+30p} 1 {tset+1*tband} 1 {tset+1*tband+30p} 2
+ {tset+2*tband} 2 {tset+2*tband+30p} 3 {tset+3*tband} 3 {tset+3*tband+30p} 4
+ {tset+4*tband} 4 {tset+4*tband+30p} 5 {tset+5*tband} 5 {tset+5*tband+30p} 6
+ {tset+6*tband} 6 {tset+6*tband+30p} 7 {tset+7*tband} 7 {tset+7*tband+30p} 8
+ {tset+8*tband} 8 {tset+8*tband+30p} 9 {tset+9*tband} 9 {tset+9*tband+30p} 10
+ {tset+10*tband} 10 {tset+10*tband+30p} 11 {tset+11*tband} 11 {tset+11*tband+30p} 12
+ {tset+12*tband} 12 {tset+12*tband+30p} 13 {tset+13*tband} 13 {tset+13*tband+30p} 14
+ {tset+14*tband} 14 {tset+14*tband+30p} 15)
Bb3 band3 0 V={vdd*(floor(v(bandv)/8+0.001)-2*floor(v(bandv)/16+0.001))}
Bb2 band2 0 V={vdd*(floor(v(bandv)/4+0.001)-2*floor(v(bandv)/8+0.001))}
Bb1 band1 0 V={vdd*(floor(v(bandv)/2+0.001)-2*floor(v(bandv)/4+0.001))}
Bb0 band0 0 V={vdd*(floor(v(bandv)+0.001)-2*floor(v(bandv)/2+0.001))}
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib vco_ready vco
* div2 input 25 fF a side; the core's own wiring is in its extracted netlist (the short route on to
* div2, undrawn, is not counted)
Clp xp 0 25f
Cln xn 0 25f
Ik 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
tran 5.56p 136n 6n 5.56p
let vd = v(xp) - v(xn)
wrdata bands.txt vd
echo "BANDS_DONE"
.endc
.end
