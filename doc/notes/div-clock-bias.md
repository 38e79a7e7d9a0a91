# div2: stacked-diode clock bias put the ib pin above the supply

**Seen.** With ib fed into two stacked diode-connected nfets (tail reference below, clock-pair
replica above, the top node biasing the AC-coupled clock gates), the operating point put the ib pin
at 1.93 V with vdd = 1.8 V; the contract allows 0.3 V to vdd − 0.4 V.

**Cause.** nfet_01v8 needs about 0.88 V of Vgs at 20 µA in W = 1 µm, L = 0.3 µm (threshold near
0.68 V at this size), so two stacked diodes need more than the bias block can give.

**Fix.** ib goes into one diode (MB1, the tail reference; pin at 0.88–0.89 V at tt, ss and ff). A
20 µA copy (MB3) pulls on a pfet diode from vdd (MP1), whose node vdd − |Vgs| biases the clock gates
through the coupling resistors. It follows vdd as the CML output common mode does, so the tail
headroom holds at the low supply.
