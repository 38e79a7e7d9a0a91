# Core bench: trapezoidal integration runs the tank slow

**Seen.** Band 0 of the schematic core at tt (vctrl resting at 0.30 V, bench/core_ramp.sp with
the step changed by hand, session ngspice) read 3728.5 MHz at a fixed trap step of 6.94 ps (40
a cycle), 3734.7 MHz at 3.47 ps and 3736.3 MHz at 1.735 ps: 8 MHz low at the step the vco bench
uses, against a row (core_range) whose margins are tens of MHz.

**Cause.** Trapezoidal integration is the bilinear map: at a fixed step h a tank that should
ring at w rings at (2/h) atan(w h / 2), low by about (w h)^2 / 12, 0.2 % at 40 steps a cycle.

**Fix.** bench/core.py undoes the map on each cycle, f = f_sim tan(x) / x with x = pi f_sim h,
and the deck keeps its step fixed (tmax = tstep). Corrected, the steps agree: schematic band 0
3736.71 / 3736.77 / 3736.80 MHz at 6.94 / 3.47 / 1.735 ps, band 15 3430.63 MHz at 6.94 and at
1.735 ps (3424.25 and 3430.23 raw); on an extracted core (a first layout, tt) band 0 at 0.30 V
3588.62 / 3588.86 / 3588.90 MHz at 13.88 / 6.94 / 3.47 ps, at 1.50 V 3666.00 / 3666.10 / 3666.13.
The deck runs at 13.88 ps (20 a cycle, within 0.3 MHz): the extracted core has about four times
the schematic's devices (fingers extracted one by one), and CI's ngspice is 3-4x slower.
A 1.2 pC kick (12 mA for 100 ps) starts the tank near its final swing, so each rest at 0.30 V
can be 6 ns: with the former 0.1 pC kick band 15 (extracted, tt) read 3325.95 / 3327.38 MHz at
4 / 5 ns against 3327.8 settled; with 1.2 pC, 3327.81 / 3327.78. Schematic, signoff sim core at
tt / ss / ff: range_margin_mhz 69.57 / 116.41 / 23.92 at 18.5 / 17.6 / 20.5 CPU s, against
69.42 / 116.73 / 23.91 at 43.5 / 44.7 / 47.2 CPU s with 6.94 ps and 55 ns a band.

**Open.** bench/vco_ramp.sp and the model bench's oscillator decks run at the same 6.94 ps step
and do not correct: their frequencies read about 0.2 % (7-8 MHz) low.
