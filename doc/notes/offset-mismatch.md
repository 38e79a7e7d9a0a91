# Sign flop and detector offsets under device mismatch [DR-2]

**Seen.** With the kit's mismatch models on (MC_MM_SWITCH=1, seeds 1-10, tt, scratch decks of
this session's ngspice): the sign flop's flip point (branch offset-trim's flop, the vernier of
bench/model_saff.sp widened to +-30 ps, two flops a deck, each its own draw) moved by -7 to
+13 ps from its nominal, mean +2.7 ps, standard deviation 5.5 ps over 20 flops; the detector and
pump (pfd, cp, lpf at 30111ef, into the drawn filter at 0.9 V, the deck of
doc/notes/offset-pump-vctrl.md) moved by -17.1 to +15.0 ps, standard deviation 8.6 ps over 10
draws. Together about 10 ps rms, against a nominal spread of -9.5 to +9.4 ps over tt's lock range
and a trim reach of -17.2/+15.0 ps at tt: the trim covers the nominal spread, not mismatch.
The saff bench and the model bench measure both blocks without mismatch, so no row shows it.

**Cause** (partly found). Every timing device of the flop is at minimum length (inverter pairs
0.5-2 um / 0.15 um, ramp stage 1.0 / 0.15 um, StrongARM pair 2 / 0.15 um). Probes on seeds 3 and
4 (the two largest flop draws, +13 and +12 ps): 8 times the StrongARM pair's area moved them by
under 1 ps, 16 times the ramp PMOS's area by under 1 ps, 4 times the first input inverters' area
brought them to +7 and +4 ps (their nominal not rerun, one probe each). All three inverter
stages of both paths, the fb-side dummy and the clock chain's first stage at 4 times the area
(twice W and L): 4.0 ps rms over the same 20 draws (-7 to +9 ps), the nominal trim step 1.75 ps
(the larger driver on the varactor node); so the chains are about half the variance, and the
rest lies in the ramp stage, the varactors and the clock chain, not yet split. The detector's drive
and the pump's switches and mirrors are the other half (the cp leaf).

**Open.** Size the flop's two timing paths for matching (their inverter chains first), keeping
the detector's input-path match [DR-2], and the detector and pump likewise; a combined spread
near 2 ps rms would let the trim return to about 1 ps steps. Not done in this session: each
candidate needs the saff bench at three corners and a mismatch run of its own.
