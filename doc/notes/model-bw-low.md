# Model: bandwidth under 1.2 MHz at tt and ff

**Seen.** `signoff sim signoff/tanktune.toml model` (session ngspice; tt and ss at d3472db, ff at
8726cb0), model estimates: bw_min 1.1685 MHz at tt, 1.1900 at ss, 1.1285 at ff against the 1.2 MHz
row; bw_max 1.98 / 1.91 / 2.10 MHz (row 3.0 met), margin 60.1 / 57.2 / 56.9 deg (row 50 met). The
first cut's bench (116a15e) read 1.369 MHz at tt. With all sixteen bands ramped at ff (scratch,
3ac68a2's blocks) bw_min reads 1.100 MHz and bw_max 2.138: the bench's tank law for twelve bands
reads the spread 2-3 % short there.

**Causes.**
1. The detector gain. The first cut's pump deck fed its two pumps from one 20 uA source and read
   k_pd with ngspice's meas integ; with one pump on its own 20 uA (as pll_top wires ib_cp) and the
   charge integrated on the simulator's own time points, bench/model_pd.sp reads 0.930 (tt), 0.974
   (ss), 0.937 (ff) [DR-14].
2. The pump trim is chosen from the band's mean gain over 0.42-1.38 V for 1.9 MHz (model/loop.py
   icp_code_for, as the sequencer does), while the gain within a band spans about 1.5:1 (the vco
   row's kvco_ratio), so one band's bandwidth spans 1.17-1.95 MHz at tt (band 8, codes 11-12): with
   the target at the window's geometric centre the low end misses.

**After the pump's repair (30111ef: Icp8 R1 raised 1.3x, R1 47 kOhm).** At f560700: bw 1.1817-2.0465
MHz at tt, 1.1989-1.9878 at ss, 1.1893-2.2111 at ff; margin 57.4 / 58.6 / 53.0 deg; k_pd 1.017 /
1.008 / 1.058. bw_low still misses, by 0.1-1.5 %, at every corner.

**Fix (open, other tracks).** Raise Icp or the detector gain (track pump, DR-14), or aim the trim
higher (the sequencer's target, tracks logic and loopset: for the 1.66:1 spread seen, about 2.1 MHz
keeps 1.3-2.2 MHz); the within-band gain ratio is the oscillator's.
