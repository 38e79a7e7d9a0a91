# Model: lock time over 40 us at tt and ff (met at f560700)

**Seen.** `signoff sim signoff/tanktune.toml model` (session ngspice), model estimates:
- before the DTC's start-up bypass (c5fab80): lock_us 471.3 at tt (a lower bound), 3620.9 at ss,
  177.9 at ff (a lower bound, f74e650);
- at 5e066c9 (the bypass of f60ede7 in): tt 68.34 (a lower bound), ss 37.33 (met), ff 67.97 (a
  lower bound), against the 40 us row; at 3ac68a2 the same but ss 37.86;
- at f560700 (the pump's repair 30111ef in: its static offset 4.6 ps at tt, 2.4 at ss, 4.9 at
  ff): tt 36.657, ss 37.863, ff 35.223: the row is met at every corner.

**Causes.**
1. (Repaired in the dtc leaf, f60ede7.) The DTC's ramp current needed 404 us (tt), 3585 us (ss) and
   110 us (ff) after the bias started to come within 1 % of its settled value (bench/model_start.sp:
   a replica of the mirror unit on the filtered gate `ibf`): the bias filter of
   doc/notes/dtc-bias-filter-startup.md. With the self-timed bypass: 1.3 / 1.4 / 1.0 us; the bias
   starts in 0.34-0.43 us.
2. (Open.) At tt and ff the logic never raises lock within the logic bench's 8000 reference cycles:
   the sign flop's offset trim runs to 15 and stays there. The measured pump offset
   (bench/model_pd.sp: fb 13.8 ps late at zero charge at tt, 14.6 at ff) is beyond the trim's reach
   (flop offset 0.5 ps + 7 steps: 9.25 ps at tt with 1.25 ps steps, 5.75 ps at ff with 0.75 ps;
   bench/model_saff.sp), so the flop reads one sign only and the lock detector, which needs both
   signs in every window [DR-11], never fires. At ss the offset is 11.7 ps against 0.0 + 7 x
   1.88 = 13.2 ps, and the model locks (37.33 us). With the pump offset alone set to 8 ps in the
   tt fit, the lock-time run at 1750 MHz locks in 3721 cycles (31 us) and the logic bench misses two
   cases instead of eighteen (scratch runs of bench/logic.py at 8726cb0 on the fit of
   model/blocks/tt.json).
   This is the budget-saff-trim case of the pending list [DR-2].

**Fix (in the cp leaf, 30111ef; the figures above).** The pump's static offset brought inside the sign flop's trim reach at
every corner, or the trim's reach widened to cover it (the cp and saff leaves). The bench counts what
it cannot see end as a lower bound and prints it, so the row fails and the bench's other rows keep
their values.
