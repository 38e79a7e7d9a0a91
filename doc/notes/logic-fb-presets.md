# Logic: tt_fb loaded zero presets

**Seen.** In the first logic-bench run (mid fraction, 1776 MHz) the gain word, trim and rtrim read
0 from the start; the loop still raised lock on and off with a gain word of 0.

**Cause.** tt_fb's configuration synchronisers (sync2 on fb) were reset by the same signal as
tt_fb, and tt_fb's reset was released after two fb edges, together with them: tt_fb loaded its
presets from synchronisers still at their reset value.

**Fix.** The configuration synchronisers are reset only by the global reset, and tt_fb's reset
synchroniser releases on the fourth fb edge (tanktune logic, tt_logic), after the synchronisers
hold the configured values.
