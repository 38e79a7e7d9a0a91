# Model: the DTC's LSB against range trim was a linear law, 10 % off at the ends

**Seen.** model/rn/dtc_rn.sv scaled the LSB from the fit's trim by 1 + (8/(118 - 8 r_fit)) (r -
r_fit), the mirror's unit count, not a measurement; the third review found 1.49 against about 1.81
ps at trim 4 at ff. Measured at every trim (bench/model_dtc.sp, codes 0 and 255 a trim, model bench
at tt on this issue's tree): full scale 495.1, 521.6, 551.6, 585.5, 624.8, 670.0, 723.1, 786.1 ps
at trims 0-7, against 392.3, 450.4, 508.6, 566.7, 624.8, 682.9, 741.0, 799.2 ps from the law about
trim 4: 21 % short at trim 0, 3 % at trim 3, 2-3 % long at trims 5-7. The logic learns the word at whatever trim its rule picks, so a model whose LSB is off
there gives the logic bench a wrong least-squares word and the spur a wrong INL trim.

**Cause.** The law is the tangent, at the fit's trim, of the mirror's unit count (126 - 8 r units,
xschem/dtc.sch), a hyperbola; and even the hyperbola (455.6-867.1 ps over trims 0-7 about trim 4)
misses the measurement by up to 10 %: the full scale is not set by the unit count alone. Neither
was measured.

**Fix.** The model bench measures the full scale at all eight trims (about 7 CPU s more a corner),
the parameter file carries DTC_LSB_RTRIM_S[8] (the least-squares LSB at the INL sweep's trim times
each trim's full scale over that trim's), and dtc_rn uses it; the INL sweep runs at the trim the
logic's rule picks from that table (the lowest whose word at 1750 MHz is at most 3968), so
model/spur.py's INL is the one of the trim the logic ends on, which the bench checks.
