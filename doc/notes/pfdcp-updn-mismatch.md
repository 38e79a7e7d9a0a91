# pfdcp: up/down match under device mismatch

**Seen.** Five fixed-seed mismatch samples at tt gave an up/down mismatch of 0.30 to 1.67 %
(sigma 0.60 %) over 0.42–1.38 V, against 0.14 % without mismatch: the 2 % limit sat at about
3 sigma.

**Cause.** Random threshold mismatch of the mirror units on the two paths (NMOS reference to
down source; NMOS copy, PMOS reference and up source), with units of 8/1 (NMOS) and 20/1 (PMOS).

**Fix.** Units of 16/2 and 40/2 (four times the area, same overdrive). The same five samples now
give 0.17 to 0.88 % (sigma 0.30 %).
