* core bench: the oscillator core's range in every band by one slow vctrl ramp a band (row core_range)
* vco_core (the drawn cell's extracted netlist, or its schematic until it is drawn) with the pi-model
* coil (spice/coil.spice through spice/vco.spice), 20 uA into ib, and on each tank side the load
* the core sees in pll_top: div2's input, 25 fF (its budget in the interfaces table; 21.7 fF
* measured), and no wire estimate (the core's own wiring is in its extracted netlist; pll_top
* puts div2 at the core's ports).
* In each run vctrl rests at 0.30 V while a 1.2 pC kick (12 mA for 100 ps, near the tank's
* final swing) starts the tank (tset, 6 ns: band 15's frequency is within 0.2 MHz of its
* settled value from 4 ns; a 0.1 pC kick left it 2 MHz short at 4-6 ns), ramps to 1.50 V in tramp and rests there for
* thold. 1.2 V in 16 ns is 75 mV/ns, about 21 mV a cycle; the anode taps lag it by about 1 ns,
* so the ramp finds any bump inside the range and the rests give the ends (steady 1-2 ns after
* the ramp stops).
* bench/core.py reads each cycle's period from the zero crossings.
* The 16 bands run in one ngspice process (the kit's models load once): the band bits are
* altered between runs. Each run writes core_<b3b2b1b0> (vd, vctrl) and one RESULT line.
* Runs as it stands from a run folder that holds core_models.spice (the corner's models and
* .param vdd) and core_cells.spice (the core's netlist), with the project on sourcepath.
* Bounded by simulated time (26 ns a band) and a fixed trap step h = 13.88 ps, 20 a cycle:
* trapezoidal integration runs an LC tank at (2/h) atan(w h / 2), 0.8 % (30 MHz) low here, which
* bench/core.py undoes to within 0.3 MHz of a 3.47 ps run (doc/notes/core-bench-step.md).
.include core_models.spice
.include core_cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param tset=6n tramp=16n thold=4n
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 0.3 {tset} 0.3 {tset+tramp} 1.5)
* band bits: s* are 0 or 1 (altered per run), scaled to the supply
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Eb3 band3 0 s3 0 {vdd}
Eb2 band2 0 s2 0 {vdd}
Eb1 band1 0 s1 0 {vdd}
Eb0 band0 0 s0 0 {vdd}
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib ready vco
* div2's input a side, as in pll_top
Cdp xp 0 25f
Cdn xn 0 25f
Ik 0 xp pulse(0 12m 0.1n 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vs3 dc = $b3
        alter vs2 dc = $b2
        alter vs1 dc = $b1
        alter vs0 dc = $b0
        tran 13.88p 26n 3n 13.88p
        let vd = v(xp) - v(xn)
        meas tran amp_lo max vd from=4n to=6n
        meas tran amp_hi max vd from=24n to=26n
        meas tran idd avg i(Vdd) from=6n to=22n
        set fn = core_$b3$b2$b1$b0
        wrdata $fn vd v(vctrl)
        echo RESULT $b3$b2$b1$b0 $&amp_lo $&amp_hi $&idd
        destroy all
      end
    end
  end
end
.endc
.end
