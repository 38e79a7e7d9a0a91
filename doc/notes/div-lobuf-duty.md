# lobuf: duty cycle off by 6 % (tt) and by 5.5 % (ss)

**Seen.** (1) With PMOS twice the NMOS width in every stage, the four LO outputs had 44 % duty at
tt into 100 fF and did not reach vdd (1.72 V peak). (2) After the ratio was raised to 3 and the
output stage cut to 2.4/7.7 µm to save power, tt was at 50 % but ss (1.71 V, 125 °C) gave 55.5 %:
the output swung only 0.25–1.59 V and the node a2 did not reach the rails either.

**Cause.** (1) In this kit a pfet_01v8 gives about a third of the nfet's current per µm
(143 vs 426 µA/µm at |Vgs| = 1.8 V, |Vds| = 0.9 V), so a 2:1 chain rises slower than it falls and
its trip points sit below vdd/2. (2) At ss the small output stage could not finish an edge into
100 fF within a half period (272 ps), so any rise/fall imbalance became a large duty error.

**Fix.** PMOS three times the NMOS width in the inner stages (trip point 0.905 V at tt); output
stage 3.6/9.7 µm (PMOS 2.7 ×, trimmed so the duty is centred over tt, ss and ff); the weak
cross-coupled keepers and the second signal path were dropped (they pulled a2 and b2 the same way
and cost 0.1 mW). Duty now 50.6–50.8 % at tt, ss and ff, at 0.99 mW (tt).
