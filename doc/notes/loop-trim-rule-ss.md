# loop: at the logic's range trim, the ss settling run's step agreement reads 22.5 %

**Seen.** The logic's new range-trim rule (the lowest trim whose gain word at 1750 MHz,
16 T_LO(1750) / LSB, is at most 3968) tried in the loop bench's DTC preset (a search from the
reset preset 4, one trim a step, on the DTC fed by the bias block as wired), in a scratch copy of
this branch, `signoff sim signoff/tanktune.toml loop --corner ss`, 1776 MHz, session ngspice:
range trim 0 (LSB 2.324 ps, word 3934 at 1750 MHz) where the bench's own walk keeps 4. The ten
transistor cycles counted right (count_ok 1, sign_ok 1, 59.3 -> 23.5 ps) and the settling run
locked (-9.8 ps, 3.06 ps rms, drift 1.04 ps), but step_agree_pct read 22.5, over the
step_agreement row's 20 %. At tt the same search keeps trim 4 (trim 3 gives word 3981 on the
bias block, against 3943 from the dtc bench's ideal 20 uA), so tt's figures do not move. At ff the search goes up to trim 7 (word 3759; 4095 at trim 6) and
the loop locked with step_agree_pct 16.5 (+1.5 ps, 1.89 ps rms, drift 1.15 ps; 974 CPU s), against
19.2 at trim 6 in the CI-form run of 5829e26.

**Cause (not proven).** The settling run compares its 50 ps step with the model at a detector
gain measured about the loop's settled error (the note "Loop: step_agree_pct at ff (25 %), and
what is left of the difference": the pump's charge against fb delay has a bump near its zero). At
trim 0 the ss loop sits at -9.8 ps (kpd Icp 125.2 uA, Icp 129.5 uA), against -12.7 ps at trim 4
in the CI-form run of 5829e26, nearer that bump; the DTC's own part (its LSB and delay at trim 0)
has not been separated from it.

**Fix.** Not made: the loop bench's starting trim stays its walk from 4 (4 / 4 / 6 at tt / ss /
ff), so the bench's rows keep their figures, while the IP's logic would pick trims 4 / 0 / 7 on
the bias block (dtc bench, ideal 20 uA: 3 / 0 / 7). Left: run the row at the logic's trims at
every corner and either move the step's measure (the note above, its attempts) or state the
row's figure at trim 0.
