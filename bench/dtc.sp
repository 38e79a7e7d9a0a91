* dtc bench: conversions of the constant-slope DTC at the loop's timing, fed by the bias block
* One deck for the three runs of bench/dtc.py (range trims, code sweep, random code jumps); the
* run differs only in dtc_run.spice (range trims, cycle count) and dtc_codes.txt (the codes).
* Runs as it stands from a run folder that holds
*   dtc_models.spice  the corner's models and .param vdd (written by bench/dtc.py from signoff)
*   dtc_cells.spice   the netlisted leaves (dtc and bias)
*   dtc_run.spice     .param t0 tref inhigh tlogic ncyc nwarm rtfirst rtlast tmax
*   dtc_codes.txt     d_source vectors: line k (at in's rising edge of conversion k, the first
*                     at 0) holds the code of conversion k+1 and a constant 1 (the strobe)
* Each range trim from rtfirst to rtlast gets a run of its own from its operating point, in one
* ngspice process (the models load once): alterparam rt and reset between runs.
* Timing as in the loop [DR-3, DR-16]: the fb-domain register takes the next code on the DTC's
* own out edge and drives the code pins tlogic later (d_dff below), so a code never changes
* before the conversion it follows has ended, whatever the corner's delay. Conversion 0 runs on
* the register's reset state, code 0. in is high for inhigh of each reference cycle (the
* divider's high time) and low for the rest (its shortest low time, where the DAC settles).
* A toggle flop on the same clock marks each code change on node stb, so the deck measures,
* for every conversion k, d_k (in to out at vdd/2) and tc_k (out to the code change).
* Printed for each run: "TRIM r", the table "k d tc" (print rd rt: index k from 0, 1 fs digits),
* RESULT iavg (vdd pin, after the warm-up), vib (the ib pin) and ibdtc (the bias block's current
* into the ib pin). A failed measure leaves -1 in its row.
.include dtc_models.spice
.include dtc_cells.spice
.include dtc_run.spice
* reltol 1e-4 (1 fs-level steps are not needed): each delay within about 0.05 ps sd of a
* 2 ps-step, reltol 1e-5 run over 44 random jumps at tt (doc/notes/dtc-bench-cost.md)
.option reltol=1e-4
.csparam ncyc={ncyc}
.csparam vh={vdd/2}
.csparam twarm={t0+nwarm*tref}
* the run ends 50 ps before in's next rising edge: a stop time on that edge's breakpoint can end
* the run with "timestep too small" (it did with ncyc 3)
.csparam tstop={t0+ncyc*tref-50p}
.csparam tmx={tmax}
.csparam rtfirst={rtfirst}
.csparam rtlast={rtlast}
Vdd vdd 0 {vdd}
* ib from the bias block as pll_top wires it (xbias: ib0 oscillator, ib1 div2, ib2 DTC, ib3 pump),
* on its own supply source, so power_mw is the DTC's alone; en tied to that supply (the bias is
* up at the operating point; its start is the bias bench's). Its other outputs into 0.6 V, the
* users' diode-connected nfets (as the bias bench loads them); vmid as the filter's preset sees
* it, open. Vib (0 V) reads the current into the DTC's ib pin.
Vbias vddb 0 {vdd}
Xbias vddb 0 vddb ib_vco ib_div ibo ib_cp vmid bias
Vl0 ib_vco 0 0.6
Vl1 ib_div 0 0.6
Vl3 ib_cp 0 0.6
Vib ibo ib 0
Vin in 0 pulse(0 {vdd} {t0} 50p 50p {inhigh-50p} {tref})
* rtrim pins: ideal CMOS levels of the range trim rt, set for each run by the control loop below
.param rt=0
Vr2 rtrim2 0 {vdd*floor(rt/4)}
Vr1 rtrim1 0 {vdd*(floor(rt/2)-2*floor(rt/4))}
Vr0 rtrim0 0 {vdd*(rt-2*floor(rt/2))}
Xdtc vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib ready dtc
* out: pfd fb, saff ck and the fb-domain clock buffer
Cload out 0 50f
* the fb-domain register, clocked by out: next code from dtc_codes.txt, out at tlogic
Asrc [n7 n6 n5 n4 n3 n2 n1 n0 one] codesrc
.model codesrc d_source(input_file="dtc_codes.txt")
Aout [out] [outd] outbridge
.model outbridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
Aq7 n7 outd NULL NULL q7 NULL codereg
Aq6 n6 outd NULL NULL q6 NULL codereg
Aq5 n5 outd NULL NULL q5 NULL codereg
Aq4 n4 outd NULL NULL q4 NULL codereg
Aq3 n3 outd NULL NULL q3 NULL codereg
Aq2 n2 outd NULL NULL q2 NULL codereg
Aq1 n1 outd NULL NULL q1 NULL codereg
Aq0 n0 outd NULL NULL q0 NULL codereg
Astb one outd NULL NULL qs NULL stbreg
.model codereg d_dff(clk_delay={tlogic} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model stbreg d_tff(clk_delay={tlogic} rise_delay=1e-12 fall_delay=1e-12 ic=0)
* code pins: ideal CMOS levels with 30 ps edges
Acode [q7 q6 q5 q4 q3 q2 q1 q0 qs] [code7 code6 code5 code4 code3 code2 code1 code0 stb] codedac
.model codedac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.control
set num_threads=1
set ngbehavior=hsa
set numdgt=12
set nobreak
save in out stb v(ib) i(vdd) i(vib)
foreach r 0 1 2 3 4 5 6 7
  if ($r ge rtfirst) and ($r le rtlast)
    * a fresh circuit at this trim (reset also restarts the code source and the flops)
    alterparam rt = $r
    reset
    tran 1p $&tstop 0 $&tmx
    let rd = vector(ncyc)
    let rt = vector(ncyc)
    let k = 1
    while k <= ncyc
      let d = -1
      let tc = -1
      meas tran d trig v(in) val=$&vh rise=$&k targ v(out) val=$&vh rise=$&k
      meas tran tc trig v(out) val=$&vh rise=$&k targ v(stb) val=$&vh cross=$&k
      let rd[k-1] = d
      let rt[k-1] = tc
      let k = k + 1
    end
    echo TRIM $r
    * print the table from a plot of its own, indexed by conversion
    set tplot = $curplot
    setplot new
    let rd = {$tplot}.rd
    let rt = {$tplot}.rt
    print rd rt
    setplot $tplot
    let iavg = 0
    let vib = 0
    let ibdtc = 0
    meas tran iavg avg i(vdd) from=$&twarm to=$&tstop
    meas tran vib avg v(ib) from=$&twarm to=$&tstop
    meas tran ibdtc avg i(vib) from=$&twarm to=$&tstop
    echo RESULT iavg $&iavg
    echo RESULT vib $&vib
    echo RESULT ibdtc $&ibdtc
    destroy all
  end
end
.endc
.end
