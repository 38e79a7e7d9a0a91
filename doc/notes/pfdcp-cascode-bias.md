# pfdcp: pump cascode biases and switch drops

**Seen.** With the first cascode sizes the pump gave only 0.2 % up/down mismatch in the middle of
the range but the operating point showed the PMOS cascode gate at 0.07 V (cascodes fully on, no
cascoding), the NMOS reference device at 71 mV drain voltage (triode), and a 0.33 V drop across the
W = 8 µm PMOS steering switch (0.18 V across the 4 µm NMOS one). The mismatch rose to 1.8 % at
1.4 V and 1.5 % at 0.4 V, too close to the 2 % limit.

**Cause.** The PMOS cascode-bias diode (W/L = 2/4) was far too weak for 20 µA, since pfet_01v8
needs about 1.2 V of Vsg; the NMOS bias diode was first too strong, then (W/L 1/4) too weak,
pushing the source devices' Vds to 0.45 V. Small steering switches ate the headroom the cascodes
need at the ends of the range.

**Fix.** PMOS bias diode W/L = 4/1 (vbpc 0.43 V), NMOS bias diode W/L = 2/4 (source Vds 0.29 V),
wider source and cascode units (nfet 8/1 and 10/0.5, pfet 20/1 and 20/0.5) and switches of 30 µm
(PMOS) and 10 µm (NMOS) (later changed to low-threshold 24/0.35 and 6/0.15 for charge balance, see the static-offset note). Mismatch at tt is now 0.12 % worst over 0.42–1.38 V, and both currents
are above 96 % of nominal at 0.3 and 1.5 V.
