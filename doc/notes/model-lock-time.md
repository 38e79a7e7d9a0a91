# Model: lock time far over 40 us at every corner

**Seen.** `signoff sim signoff/tanktune.toml model` (session ngspice): lock_us 472.9 at tt
(f74e650), 3619.2 at ss (f74e650 but for the trim prediction) and 177.9 at ff (c5fab80), against
the 40 us row. Every figure is a model estimate; tt and ff are lower bounds.

**Causes.**
1. The DTC's ramp current needs 404 us (tt), 3585 us (ss) and 110 us (ff) after the bias starts to
   come within 1 % of its settled value (bench/model_start.sp: a replica of the mirror unit on the
   filtered gate `ibf`). It is the bias filter of doc/notes/dtc-bias-filter-startup.md: no start-up
   bypass yet (track dtc). The bias itself starts in 0.33-0.54 us.
2. At tt the logic never raises lock within the logic bench's 8000 reference cycles: the sign
   flop's offset trim runs to 15 and stays there. The measured pump offset (bench/model_pd.sp: fb
   13.8 ps late at zero charge) is beyond the trim's reach (flop offset 0.5 ps + 7 steps of
   1.25 ps = 9.25 ps, bench/model_saff.sp), so the flop reads one sign only and the lock detector,
   which needs both signs in every window [DR-11], never fires. With the pump offset set to 8 ps in
   the same parameters the model locks in 3721 cycles (31 us; scratch run of bench/logic.py's
   binary at 1750 MHz). This is the budget-saff-trim case of the pending list [DR-2]. At ff (pump
   14.6 ps, trim step 0.75 ps) the logic run at c5fab80 did not lock either.

**After the DTC's start-up bypass (f60ede7, track dtc).** At 5e066c9's tree the DTC is ready
1.3 us after the bias at tt (1.67 us from enable in all), and lock_us reads 68.34 at tt, still a
lower bound: cause 2 stands (the logic run does not lock in its 8000 cycles).

**Fix (open, other tracks).** The DTC bias filter's start-up bypass (track dtc); the pump's static
offset brought inside the sign flop's trim reach, or the trim's reach widened (tracks pump, saff).
The bench counts what it cannot see end as a lower bound and prints it, so the row fails and the
other rows of the bench keep their values.
