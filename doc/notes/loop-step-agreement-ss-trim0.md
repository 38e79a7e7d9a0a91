# loop: step_agree_pct at ss after issue 21 (28.2 %), and what is left of it

**Seen.** CI-form run of 9a0f348: step_agreement 28.17 % at ss (row at most 20 %; 15.87 at tt);
<= 16.96 % in the CI-form run of d33498c. `signoff sim signoff/tanktune.toml loop --corner ss` on
9a0f348 (session ngspice) gave the same 28.17: the logic's rule (bench/loop.py's DTC preset, since
issue 21 part B) puts the DTC on range trim 0 at ss (full scale 623.8 ps on the bias block, word
3683 at 1776 MHz), where the bench had kept trim 4. Locked (-3.07 ps, 2.24 ps rms, drift 1.11 ps);
count_ok and sign_ok 1.

**Causes, as measured** (settling runs on the cells of that ss run, loop_settle.py by hand):

1. The gain word. The bench took it from the DTC's step alone (codes 0 and 255 of
   bench/loop_dtc.sp: 2.4463 ps, word 3683), while the word that cancels the DTC in the settling
   deck's own open-loop run is 3719 (1.0 % more; the model bench's 19-code sweep at ss, trim 0 is
   linear within 0.4 ps, so the difference is the DTC in the loop, not its static law). The LMS
   holds the second in lock. The 1 % error is a period-5 pattern of up to 4.5 ps on the phase
   error, which the comparison counts cycle by cycle. With 3719: 22.09 %.
2. The detector gain the model takes. The bench reads kpd Icp as the slope of the pump's charge
   over e0 - 20 .. e0 + 20 ps, e0 the loop's static error. The loop now sits at e0 = -3 to -4 ps,
   and the pump's charge (bench/loop_settle_pump.sp at vctrl 0.8515 V, ss, scratch runs; per
   cycle, slope of each 20 ps span) has its bump at its zero (+7.7 ps):

   | span (ps) | -70..-50 | -50..-30 | -30..-10 | -10..+10 | +10..+30 | +30..+50 |
   |---|---|---|---|---|---|---|
   | kpd Icp (uA) | 130.5 | 126.0 | 122.0 | 153.0 | 127.8 | 135.0 |

   So the bench's window takes 136.3 uA (1.05 Icp, Icp 129.8 uA) while the 50 ps step swings the
   error over -54..-4 ps, where the slope is 122-130 uA. Redone offline on the run's edges with
   125 uA: 19.4 % (trim 0, word 3719); 120 uA: 18.2 %. In the CI-form run of 5829e26 (trim 4) the
   loop sat at -12.7 ps, whose window stopped short of the bump.
3. Single-cycle excursions of 8-12 ps in the response (one cycle off its neighbours, at 50 and
   67 ns after the step at trim 0, 125 ns at trim 4), which no gain of the linear law follows;
   before the step one residue class of the period-5 pattern sits 4-6 ps under the others. Not
   found: the DTC's static law is linear, and the co-simulation's lags (1200-1500 a run, up to
   27 ps) move only the code's arrival.

Trim 0 is not the cause by itself: at trim 4 with its word from the loop (2257) the same run
reads 23.26 % (e0 -4.0 ps, kpd Icp 136.3 uA; 20.3 % at 125 uA).

**Fix.** Cause 1: bench/loop.py runs the settling run with the word read in its own open-loop
run (loop_settle.py --gain-in-loop), the word the LMS would hold: 28.17 -> 22.09 % at ss. The
reading is from the six divisions of a 60 ns run, whose truncation pattern changes with the word:
the second open-loop run, on the word read, reads again 3446 / 3710 / 3575 where the first read
3428 / 3719 / 3546 at tt / ss / ff (signoff sim loop at 0187532), against 3451 / 3683 / 3561 from the
DTC alone: at ss the two readings agree on about 0.9 % over the DTC alone; at tt and ff the DTC
alone lies within the readings' 0.5-0.8 % scatter. A reading that averages the truncation out
(dither, or more divisions) is open.
Causes 2 and 3 are left: the row stays on the pending list at ss. The measure of the detector
gain over the step's span (e0 - 50 .. e0, about 128 uA here) reads about 20 % and was not taken
(it was tried and set aside before: note "Loop: step_agree_pct at ff (25 %), and what is left of
the difference"); why the loop's static error moved next to the pump's zero after the bias on n+
diffusion, and the single-cycle excursions, are open.
