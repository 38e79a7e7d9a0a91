# Logic: a first decision within one count of the target stepped the pair twice (41.5 µs)

**Seen.** The model bench at tt on issue 13's merged tree (its lock runs from reset, 15
between-bands channels × 4 start phases, the tail's start counted): lock_us 41.46 µs at
1786.421 MHz and 90°, against the specification's 40; every other run 38.3 µs or less.

**Cause.** The target lay about a band below band 8, the SAR's first trial. Over 128 cycles a
band within one count (28 MHz at the oscillator) of the target reads dev 0 or −1 by the window's
phase; it read 0 ("fast or exact"), kept the bit, the SAR ran to bands 9/10 and the pair stepped
twice (2 × 544 cycles) to 7/8. 256-cycle first decisions read 40.43 µs at worst on the same set
(scratch copy with W3 = W2 = 256: more pair steps at other phases).

**Fix.** A SAR decision that reads dev = 0 ends the SAR: the trial band is within a count of the
target, so the 512-cycle pair measurement starts around it at once (fd66f0e). The same lock-time
sweep with the committed parameter files: tt worst 38.10 µs, pair steps 12 → 5 of 60 runs, mean
34.4 → 32.8 µs; ss 36.25, ff 36.88 µs; the model bench at b0e7ea3: 38.18 / 37.52 / 33.08 µs.
