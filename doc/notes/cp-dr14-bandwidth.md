# cp and lpf: bandwidth at every corner and band [DR-14]

**Seen.** At the start of this session the pump's trim was 2.5 % a code (-20 % to +17.5 %), while
the logic (rtl/pump_trim.sv) sets the code by the law Icp8 (1 + (code - 8)/16), so the codes it
chose gave currents far from the ones it assumed. With the codes the model bench's ideal rule
picks (model/loop.py icp_code_for, a first-order 1.9 MHz target) the bandwidth over the usable
bands and 0.42-1.38 V was 1.18-1.96 MHz at tt, 1.19-1.94 at ss and 1.13-2.12 at ff (scratch runs
of the model bench's own pump, detector, filter and oscillator decks through model/loop.py): the
low end at vctrl 0.42 V, where the oscillator's local gain falls to about 0.6 of its band mean.
The detector gain into the drawn filter was 77 % of Icp (doc/notes/pfdcp-detector-gain.md).

**Cause.** Two: the trim law did not match the logic's, and Icp R1 was sized for a 1.9 MHz
crossover at the band's mean gain, which puts the band's low-gain end under 1.2 MHz.

**Fix.** (1) The trim law the logic assumes: base 8 units and binary 1-8 units of Icp8/16,
0.5-1.44 Icp8. (2) Icp8 R1 raised 1.3x: R1 6 units (47 kOhm, three Rref), Icp8 165 uA (I0/15 a
unit), so the logic's codes (7-11) stay mid-range; C1, C2 and C3 scaled so the zero and poles move
up with the crossover (C1 6.6 pF, C2 0.26 pF, C3 34 fF drawn). (3) Output cascodes 4 units
(detector gain into the filter 77 -> 83-89 %). (4) Steering switches 17/7 um, retuned for zero
charge at lock into the smaller C2 (24/6 gave -9.9 ps at tt, -27 ps at ss).

**Measured.** pfdcp bench (signoff sim pfdcp --samples 0 -j 1, this session): tt Icp 163.4 uA,
Icp R1 7.65 V, pd_gain 83.4 %, static offset -0.4 ps, mismatch 1.62 %, ref spur -89.1 dBc, pump
640 uA (1.15 mW, was 685 uA); ss 129.7 uA, 7.27 V, 89.4 %, -9.7 ps, 1.85 %, -86.0 dBc; ff 205.3 uA,
8.03 V, 83.0 %, +3.1 ps, 1.57 %, -90.8 dBc. tt with five mismatch samples: ref spur -91.46 to -89.79 dBc
(476 CPU s, -j 2). Bandwidth and margin over the usable bands and 0.42-1.38 V (scratch runs of the
model bench's pump, filter and oscillator decks through model/loop.py, this session; model
estimates): with the logic's code rule and the detector gain into the filter (0.834, 0.894,
0.830) tt 1.33-2.27 MHz, pm 58.6 deg; ss 1.32-2.25 MHz, 57.3 deg; ff 1.30-2.45 MHz, 54.5 deg
(codes 7-11). With the model bench's own code rule the same blocks give 1.21-2.06 / 1.19-2.00 /
1.17-2.19 MHz (pm 52.8 deg at ff), and with its ideal-source k_pd (1.02-1.06) and the logic's
rule ff reaches 3.04 MHz: the model's k_pd must come from the drawn filter.

**Open.** The model bench picks the pump code by its own ideal rule and measures k_pd into an
ideal source (bench/model_pd.sp), so its bw rows do not show this repair; with the logic's rule
(code = round(dn/gdev) - 8, gdev in whole counts) and k_pd into the filter they do. Pending for
the model's owner: mirror rtl/pump_trim.sv in model/loop.py and drive the drawn filter in
model_pd.sp. The logic's gdev in whole counts (about 8 at 62 MHz/V) makes its code steps
coarse (up to 12 %).
