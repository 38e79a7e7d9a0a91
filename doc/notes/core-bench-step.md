# Core bench: trapezoidal integration runs the tank slow

**Seen.** Band 0 of the schematic core at tt (vctrl resting at 0.30 V, bench/core_ramp.sp with
the step changed by hand, session ngspice) read 3728.5 MHz at a fixed trap step of 6.94 ps (40
a cycle), 3734.7 MHz at 3.47 ps and 3736.3 MHz at 1.735 ps: 8 MHz low at the step the vco bench
uses, against a row (core_range) whose margins are tens of MHz.

**Cause.** Trapezoidal integration is the bilinear map: at a fixed step h a tank that should
ring at w rings at (2/h) atan(w h / 2), low by about (w h)^2 / 12, 0.2 % at 40 steps a cycle.

**Fix.** bench/core.py undoes the map on each cycle, f = f_sim tan(x) / x with x = pi f_sim h,
and the deck keeps its step fixed (tmax = tstep = 6.94 ps). Corrected, the three steps agree:
band 0 3736.71 / 3736.77 / 3736.80 MHz at 6.94 / 3.47 / 1.735 ps; band 15 3430.63 MHz at both
6.94 and 1.735 ps (3424.25 and 3430.23 raw). The 6.94 ps step keeps the bench at about 45 CPU s
a corner here (about 3 CPU-min in CI); 1.735 ps uncorrected would cost four times as much.

**Open.** bench/vco_ramp.sp and the model bench's oscillator decks run at the same 6.94 ps step
and do not correct: their frequencies read about 0.2 % (7-8 MHz) low.
