# Loop: step_agree_pct at ff (25 %), and what is left of the difference

**Seen.** CI-form run of 235bc54: step_agree_pct 11.1 / 15.7 / 25.0 at tt / ss / ff (row
step_agreement, max 20 %); at ff the model's response ran ahead of the settling run's.

**Cause at ff.** The model's detector gain is the slope of the pump's charge a cycle over fb
delays of e0 - 20, e0 and e0 + 20 ps (bench/loop_settle_pump.sp, out held at the settled vctrl),
a local gain where the loop sits. Near the pump's zero that slope has a bump. The same deck at
ff, vctrl 0.931 V (scratch runs on the cells of the loop bench's ff run below):

| centre of the +-20 ps | -12 ps | -3.8 ps | +3.8 ps | +12 ps |
|---|---|---|---|---|
| kpd*Icp, up switches 17 um (uA) | 203.6 | 238.7 | 211.3 | 195.1 |
| kpd*Icp, up switches 10 um (uA) | 199.5 | 239.1 | 213.0 | 195.3 |

Icp is 205 uA. Before the pump fix the ff loop sat at e0 = -3.8 ps, on the bump, so the model
took 235 uA (1.15 Icp) while a 50 ps step swings the error over -50..0 ps, where the gain is lower.
With the pump of doc/notes/loop-ss-static-error.md the ff loop sits at +3.8 ps and the bench takes
205.2 uA: step_agree_pct 13.85. The pump itself did not change the bump (the table).

**The loop bench now** (signoff sim loop, 1776 MHz, session ngspice, 9198a22 with the 10 um up
switches): step_agree_pct 12.36 / 17.51 / 13.85 at tt / ss / ff, all under 20 %.

**What is left, and three attempts at the measure** (offline: the model of model/loop.py redone
on the edges (settle/edges.txt) and figures of those three runs, only the detector gain changed;
scratch pump decks on the same cells, about 15 CPU s each). Figures are max / rms of the
difference in % of the 50 ps step, tt / ss / ff:

1. The bench's gain, +-20 ps about e0 into a held source: 161.1 / 124.2 / 205.2 uA; max 12.4 /
   17.5 / 13.9, rms 5.9 / 6.1 / 5.0.
2. The gain over the step's span, e0 - 50 .. e0, into a held source: 167.7 / 122.3 / 179.5 uA;
   max 14.6 / 16.7 / 8.0, rms 6.7 / 6.1 / 3.4.
3. The same span into the drawn filter (the pump's out through a 0 V source into a second filter
   held at vctrl until 10 ns, 13 fF on its vctrl; two cycles a delay after one to settle): 136.9 /
   100.0 / 133.4 uA; max 9.8 / 18.9 / 16.7, rms 4.0 / 8.0 / 8.4.

The gain that fits each run best (least rms) is 136 / 120 / 176 uA (0.83 / 0.93 / 0.86 Icp): the
bench's measure is 18 / 3 / 17 % above it. No one of the three measures fits every corner, so the
bench keeps the first (the model bench's own method, an ideal source); the model's gain should
come from the drawn filter over a large-signal span (cp and model notes: the model bench measures
into a source), which attempt 3's short deck does not settle well enough to decide.

**The floor.** e_k carries the fractional pattern (DTC nonlinearity and the code's noise-shaped
truncation), 1.4 / 3.3 / 1.7 ps rms at lock, which the loop law does not hold. Taking out a period-5
pattern (the fraction 0.8) leaves most of it (ss: 3.74 -> 2.98 ps rms over 160 cycles). The
largest of 70 cycles of such noise is about 2.5 sigma: 7 / 17 / 8 % of the step by itself. At the
best-fitting gain the max is still 8.9 / 15.5 / 8.0 %. At ss the row's margin (17.5 against 20 %)
is mostly this pattern. A 5-cycle moving average on both traces would read 10.0 / 7.4 / 10.3 %
(bench gain), but the row's definition (the largest per-cycle difference) was left as it is.
