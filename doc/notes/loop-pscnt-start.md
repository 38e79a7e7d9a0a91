# loop: behavioural counter's first division cut short

**Seen.** The first divider cycle of the behavioural loop was 13.8 LO periods
long instead of 14 to 16, so the reference placed from the first fb edge did
not line up with the later edges.

**Cause.** The one-hot ring of bench/behav/pscnt.sp started with q0 set. The
prescaler's first output edge then advanced the ring to q1 before div had
risen, so the first division counted one prescaler cycle fewer.

**Fix.** The ring starts at q6: the first prescaler edge moves it to q0 and
starts a whole division. Independently, loop_behav.py now places the
reference from the grid of whole divisions (the third fb edge of the
open-loop run, minus whole reference periods), not from the first edge, since
a transistor counter may also start mid-count.
