# Logic: the gain tap walked when the sign flop gave one sign

**Seen.** With parameters fitted from the model bench's measured tt blocks (model/blocks/tt.json,
scratch file with the DTC's ready time set to 1.3 us, the start-up bypass of track dtc), `python3
bench/logic.py --params` at the logic commit before this fix: the pump's static offset (fb 13.8 ps
late) lies beyond the sign flop's trim reach (9.25 ps), the trim sits at 15 and the flop reads 1 on
every cycle. The gain word then walked: 3696 at 1807.2 MHz against 3661.0 fitted, 3622 at
1776 MHz against 3725.4, 3551 at 1830 MHz against 3615.4.

**Cause.** The tap summed sgn XNOR sign(r - 1/2) over all cycles of a window. With a constant sign
that sum is the count of one residue half minus the other, not zero: at fraction 0.8, 40 % of the
residues lie above 1/2, so every window stepped the word the same way.

**Fix.** The tap takes the first quarter-window of samples from each half and decides only when
both fill (rtl/lms.sv): the sum is the difference of the sign's means over equal counts, zero for a
constant sign. Same scratch run: 3659 against 3661.0 at 1807.2 MHz, 3616 against 3615.4 at
1830 MHz. Lock is still not raised there: one sign fails the lock detector's both-signs condition
[DR-11], and the offset is the pump's and the sign flop's to close (the design review, DR-2).
The committed tt parameters (provisional) give failures 0 before and after.
