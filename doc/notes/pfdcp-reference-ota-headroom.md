# pfdcp: pump reference OTA out of its input range

**Seen.** First cut of the pump reference: Vref = vdd/6 = 0.30 V, a PMOS-input OTA with an NMOS
mirror load driving an NMOS follower onto Rref (R1/4). The DC bench (tt) read 0.178 V on Rref
instead of 0.30 V, and the pump gave 114 µA instead of 194 µA.

**Cause.** With its gate at 0.3 V the input pair's drain must stay below about 0.8 V, but the
NMOS mirror load holds it at its own Vgs (0.8 V at 10 µA): the pair sat in triode and the loop
had no gain. A 0.3 V reference also left the NMOS follower's gate needing more than the OTA
could give once Vref was raised.

**Fix.** Vref = vdd/3 = 0.60 V (divider of three 62 kΩ res_high_po_1p41 units), Rref = R1/2
(two R1 units), and the OTA drives the gate of the PMOS source itself (the trim mirror's gate
line vpa), so no follower is needed. Rref now reads 0.597 V at tt and Icp·R1 = 5.95 V.
