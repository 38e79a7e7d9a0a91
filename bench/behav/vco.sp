* vco_b -- behavioural oscillator with the port list of vco (spice/vco.spice).
* Used only by benches; the product oscillator is spice/vco.spice (vco_core + coil).
*
*   f(t)   = f_band(band) + kvco * (vctrl - 0.9 V)
*   f_band = ftop - b * fstep,  b = band code (band3 MSB); a set bit switches
*            bank capacitance in, so a higher code is a lower frequency.
*            Planned table: 16 bands, 3.85 GHz (b=0) down to 3.35 GHz (b=15).
*   phi(t) = f0 * t + integral(f - f0) dt      (cycles)
*   xp, xn = 1.3 V +/- 0.4 V * sin(2 pi phi)   (tank-like, common mode 1.3 V)
*
* The phase is integrated, not set by a fixed-frequency source.  Only the
* deviation f - f0 is integrated on a capacitor (node ph, 1 V = 1 cycle), so
* that the integrated value stays small and the simulator's relative tolerance
* costs no phase: f0 is a parameter the loop deck sets to the expected lock
* frequency (any value works; the closer, the smaller ph).  The integration
* starts after the operating point (time > 0).
* Supply current is not modelled.  ib sinks the bias current into 30 kohm
* (about 0.6 V, like the diode-connected nfet of the transistor core).

.subckt vco_b vdd vss xp xn vctrl band3 band2 band1 band0 ib
+ f0=3.6e9 kvco=60e6 ftop=3.85e9 fstep=33.333e6 vcm=1.3 amp=0.4
* band code from the CMOS band pins (threshold vdd/2)
Bb   bcode vss V = 8*u(v(band3,vss)-{vdd/2}) + 4*u(v(band2,vss)-{vdd/2})
+                + 2*u(v(band1,vss)-{vdd/2}) +   u(v(band0,vss)-{vdd/2})
* frequency deviation from f0, integrated into ph (cycles); 1 nF makes the
* current 1 nA per Hz, far above abstol
Bph  vss ph I = (time > 0) ? 1e-9*({ftop} - {fstep}*v(bcode) + {kvco}*(v(vctrl,vss)-0.9) - {f0}) : 0
Cph  ph vss 1n
Rph  ph vss 1e12
* tank nodes
Bxp  xp vss V = {vcm} + {amp}*sin(2*pi*({f0}*time + v(ph)))
Bxn  xn vss V = {vcm} - {amp}*sin(2*pi*({f0}*time + v(ph)))
Rib  ib vss 30k
.ends vco_b
