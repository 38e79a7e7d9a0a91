# bias: start-up pull-up length hits a model bin that stops ngspice at ss, 125 C

**Seen.** The start-up pull-up was first a pfet_01v8 of W = 0.42 um, L = 20 um (about 0.5 uA). A
scratch run of the cell at the ss corner and 125 C stopped at set-up: "Fatal: Pclm = -0.00102 is not
positive" for that device's model bin, "tran simulation(s) aborted". The same geometry ran at tt
and ff; W = 1 um, L = 20 um fails the same way at ss.

**Cause.** The kit's binned pfet_01v8 model for the longest lengths gives a negative Pclm at
125 C in the ss parameter set; ngspice's BSIM4 parameter check treats that as fatal.

**Fix.** L = 10 um (W = 0.42 um, about 1 uA at tt): a checked-good bin at ss/125 C, tt/27 C and
ff/-40 C. MSU2 (W = 2, L = 2 um) still sinks several times that current, so su stays near vss
once the core runs. The bias bench then ran at tt, ss and ff with no fatal message in its logs.
