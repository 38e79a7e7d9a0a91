* vco bench: tuning of the oscillator in every band by one slow vctrl ramp a band [DR-10]
* vco (core + pi coil) with the div2 input and wiring load on each tank side, its ib from the
* bias block (the bias leaf, as pll_top wires it).
* In each run vctrl rests at 0.30 V while a 100 ps kick starts the tank (10 ns), then ramps
* to 1.50 V in tramp: 1.2 V in 100 ns is 12 mV/ns, about 3.3 mV a cycle, slow against the
* varactor's RC (a few ps), so each cycle's period gives the frequency at that cycle's vctrl;
* bench/vco.py reads the zero crossings, fits the frequency every 20 mV and takes the
* oscillator gain from local slopes over 80 mV (about 24 cycles a window).
* The 16 bands run in one ngspice process (the kit's models load once): the band bits are
* altered between runs. Each run writes ramp_<b3b2b1b0> (vd, vctrl) and one RESULT line
* (bits, differential peak over 10-20 ns and 100-110 ns, mean vdd current, mean bias current
* into ib).
* Runs as it stands from a run folder that holds vco_models.spice (the corner's models and
* .param vdd) and vco_cells.spice (the netlisted leaves, vco_core and bias), with the project on
* sourcepath.
* Bounded by simulated time (110 ns a band) and trap steps of 6.94 ps: 40 a cycle at 3.6 GHz.
.include vco_models.spice
.include vco_cells.spice
.include spice/coil.spice
.include spice/vco.spice
.param tset=10n tramp=100n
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
* ib from the bias block as pll_top wires it (xbias: ib0 oscillator, ib1 div2, ib2 DTC, ib3 pump),
* on its own supply source, so idd and power are the core's alone; en tied to that supply (the bias
* is up at the operating point; its start is the bias bench's). Its other outputs into 0.6 V, the
* users' diode-connected nfets (as the bias bench loads them); vmid open. Vib (0 V) reads the
* current into the core's ib pin.
Vbias vddb 0 {vdd}
Xbias vddb 0 vddb ibo ib_div ib_dtc ib_cp vmid bias
Vl1 ib_div 0 0.6
Vl2 ib_dtc 0 0.6
Vl3 ib_cp 0 0.6
Vib ibo ib 0
Xvco vdd 0 xp xn vctrl band3 band2 band1 band0 ib ready vco
* div2 input 25 fF a side; the core's own wiring is in its extracted netlist (the short route on to
* div2, undrawn, is not counted)
Clp xp 0 25f
Cln xn 0 25f
Ik 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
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
        tran 6.94p 110n 8n 6.94p
        let vd = v(xp) - v(xn)
        meas tran amp_lo max vd from=10n to=20n
        meas tran amp_hi max vd from=100n to=110n
        meas tran idd avg i(Vdd) from=10n to=110n
        meas tran iib avg i(Vib) from=10n to=110n
        set fn = ramp_$b3$b2$b1$b0
        wrdata $fn vd v(vctrl)
        echo RESULT $b3$b2$b1$b0 $&amp_lo $&amp_hi $&idd $&iib
        destroy all
      end
    end
  end
end
.endc
.end
