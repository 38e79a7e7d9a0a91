# Logic bench: an unset slip restored the oscillator at cycle 39

**Seen.** The first run of the new case wrong_first_band (the oscillator 2 % fast through the band
search, `shift_search_ppm`) chose the right band at tt, ss and ff and never retried.

**Cause.** bench/logic/tb_logic.sv restored the oscillator's offset at cycle slip_at + slip_len
whether or not the case had a slip: with slip_at unset (-1) and slip_len 40, at cycle 39, which
undid the search-time shift before the search opened. No earlier case set an offset that the
restore could undo except vco_shift_ppm, which it restored to itself.

**Fix.** The slip's two assignments run only when slip_at is set. wrong_first_band then chooses
a slow band, closes without lock and searches again after the watchdog's 1024 cycles: two
searches, lock at cycle 8576 / 7503 / 7442 at tt / ss / ff.
