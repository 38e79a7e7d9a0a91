# Model: bandwidth under 1.2 MHz at tt and ff

**Seen.** `signoff sim signoff/tanktune.toml model` (session ngspice, c5fab80 and 5e066c9: the same figures): bw_min
1.1767 MHz at tt, 1.1820 at ss, 1.1168 at ff against the 1.2 MHz row; bw_max 1.96 / 1.93 / 2.11 MHz,
margin 60.2 / 57.0 / 56.7 deg (model estimates). The first cut's bench (116a15e) read 1.369 MHz at tt.

**Causes.**
1. The detector gain: the first cut's pump deck fed its two pumps from one 20 uA source, and its
   k_pd read 1.08; with one pump on its own 20 uA (as pll_top wires ib_cp) bench/model_pd.sp reads
   0.937 (tt), 0.942 (ss), 0.971 (ff) [DR-14].
2. The pump trim is chosen from the band's mean gain over 0.42-1.38 V for 1.9 MHz (model/loop.py
   icp_code_for, as the sequencer does), while the gain within a band spans about 1.5:1
   (the vco row's kvco_ratio), so a band's bandwidth spans 1.18-1.96 MHz around the target: the
   low end misses when the target sits at the window's geometric centre.

**Fix (open, other tracks).** Raise Icp or the detector gain (track pump, DR-14), or aim the trim
higher (the sequencer's target, tracks logic and loopset: for the 1.66:1 spread seen, about 2.1 MHz
keeps 1.3-2.2 MHz); the within-band gain ratio is the oscillator's.
