# pfdcp: decks written by Python, and their cost

**Seen.** bench/pfdcp.py wrote its five decks from Python strings (against the project's rule
that a bench's deck is a plain ngspice file), assumed a 30 fF oscillator load on vctrl
(measured 13.5-14.0 fF), and cost 794 CPU s at tt with its five mismatch samples (signoff sim
pfdcp --corner tt, this session's ngspice, before the cp repair of this session): about 130 s a
run, of which the locked run took 112 s (1.6 us at a 10 ps ceiling).

**Fix.** Five plain decks, bench/pfdcp_dc.sp, pfdcp_ac.sp, pfdcp_pd.sp, pfdcp_vco.sp and
pfdcp_lock.sp, each running as it stands from a run folder; Python copies them, sets the .param
line of the last two (the load, K_VCO / 2N and the start offset measured by the others) and reads
the results. R1 is read through the filter leaf (preset switch on, its tens of ohms counted,
0.1 %) instead of copying R1's lines out of the netlist. The oscillator's vctrl load is measured
in the ac deck (a second oscillator's vctrl pin at its operating point, 10 MHz) and fed to the
pd and lock decks. The locked run is 0.8 us with trap, reltol 1e-4, trtol 1 and a 20 ps ceiling:
at tt the spur was -90.59 dBc against -90.57 dBc for 1.6 us at default tolerances and a 10 ps
ceiling (scratch runs of the same deck; 0.6 us gave -90.59 as well), 39 against 101 CPU s.

**Measured** (signoff sim signoff/tanktune.toml pfdcp --corner C --samples 0 -j 1, this session's
ngspice, after the cp repair): tt 80.8 CPU s (ref_spur -90.59 dBc), ss 75.1 s (-88.92 dBc);
ff 87.8 s (-90.41 dBc); tt with its five mismatch samples (-j 2) 494 CPU s against 920 s for the
Python decks on the same cells (samples -91.78 to -90.93 dBc).
