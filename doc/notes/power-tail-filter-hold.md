# Power bench: the oscillator's tail filter left unsettled by the transient fallback

**Seen.** The power bench on the extracted core at tt (`signoff run signoff/tanktune.toml` at
fe766df, session ngspice) failed: "lock voltage 1.89898 outside 0.3-1.5 V". With its band set to
8, the one the loop bench locks 1776 MHz in on this core (0.80 V), it read the LO at 1759.3 /
1768.5 MHz at 0.6 / 0.9 V and put the lock at 1.15 V (ip_mw 15.63, analog 13.75), where the loop
bench's own transistor runs lock at 0.80 V.

**Cause.** The deck's operating point falls back to a 10 us transient (optran), which ended with
the oscillator's filtered tail gate ibf at 0.7260 V against ib_vco's 0.7537 V, the RF1-RF4 chain
still sloping between them: the tail about 4 % short. The chain (about 1.3 MOhm into 3.6 pF)
settles over tens of microseconds once its bypass opens. The deck held the DTC's like filter at
its DC value but not this one, added to the core after the deck was written; the loop bench
holds it (its initial conditions from a DC run).

**Fix.** bench/power.sp ties rf1-rf3 and ibf to ib_vco while its hold is on, as it does the
DTC's filter, and bench/power.py checks those nodes are there; the band is 8. Rerun (signoff sim
signoff/tanktune.toml power --corner tt, session ngspice, 179 s user): LO 1770.0 / 1778.2 MHz at
0.6 / 0.9 V, lock at 0.830 V, ip_mw 16.862 (analog 14.978, logic 1.884).
