# pfdcp: PFD reset pulse too long

**Seen.** With three L = 0.6 µm inverters after the NOR in the reset path, the down pulse at a
0.5 ns phase step measured 0.84 ns wide (tt), so the pump's minimum on-time was about 0.8 ns.

**Cause.** Each long-channel inverter added well over 100 ps; the reset delay was several times
the 150 ps the dead zone needs, and a long minimum pulse raises pump noise and the charge that
mismatch leaves at the filter each cycle.

**Fix.** Two L = 0.3 µm inverters and one L = 0.15 µm, with stronger output inverters: AND-to-reset
is now 185 ps and the minimum pulse at lock about 400 ps (tt), 330 ps at ff and 530 ps at ss.
