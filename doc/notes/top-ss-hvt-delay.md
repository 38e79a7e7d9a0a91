# Top: the lock detector's delay lines read faster at ss than at tt on the combined models

**Seen.** The delay lines of pll_top (ref and fb each through two sky130hd dlygate4sd3_1, the kit's
cell netlist, 2 fF load) in bench/top_levels.sp under signoff sim (the kit's combined models, as
every bench runs): rise 0.757 ns at tt, 0.597 ns at ss, 0.549 ns at ff (fall 0.766 / 0.693 / 0.550).
The kit's Liberty gives 1.03 / 2.00 / 0.72 ns at tt / ss / ff (its own conditions and extracted
cells).

**Cause.** A bin of the combined models' ss corner: pfet_01v8_hvt at W = 0.42 um, L = 0.5 um (the
cell's middle stage) carries 76 uA at |Vgs| = |Vds| = 1.8 V, 27 C with the combined ss corner,
against 14.3 uA from the kit's libs.tech/ngspice sky130.lib.spice ss and 18.9 uA at tt. With the
kit's ngspice library the same two cells give 0.730 ns (tt, 27 C, 1.80 V), 1.185 ns (ss, 125 C,
1.71 V) and 0.560 ns (ff, -40 C, 1.89 V). No leaf of the IP uses hvt devices; the logic is not
simulated on transistors.

**Effect.** None on the lock rule: any delay d in 0.5-2 ns separates a loop in lock (errors of
picoseconds) from one off lock (doc/logic.md, pe_ok), and both model sets put d in 0.55-1.19 ns.
The ff figure is the nearest to the 0.5 ns end.

**Open.** Benches run with the combined models (known-here: several times faster to load), so a
sign-off figure that depended on hvt devices at ss would be wrong there; none does now.
