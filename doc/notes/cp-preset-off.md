# pfd, cp: the pump ran while preset held the filter

**Seen.** doc/notes/loop-preset-against-pump.md: with `preset` high the filter is tied to vmid,
a 2 x 32 kOhm divider in the bias block (about 16 kOhm), while the detector and pump kept
running; 200 uA into 16 kOhm is more than the supply, so vmid (and vctrl) could not be held
during band search, when ref and fb run at different rates. The detector's dynamic flops also
had no DC state, so an operating point could leave one side half set with the pump on.

**Cause.** Neither the pump nor the detector had a port that turns it off, and the filter leaf
has no supply to buffer vmid or to drive a series switch that opens while preset is high.

**Fix.** pfd gets a port `off` (last), wired to `preset` in spice/pll_top.spice: the first stage
of the reset delay line becomes a NOR of r0 and off (MPR3 1/0.25 um, MPR3b 2/0.15 um in
series with it, MNR3b 0.42/0.15 um pulls r2 low; a first try with 2/0.3 um for both series
devices lengthened the reset pulse from 402 to 473 ps at tt and cost 4 % of detector gain and
1.7 dB of reference spur; with the first stage's L 0.3 -> 0.25 um and the third's 0.3 -> 0.22 um
the pulse is back to 409 ps against 402), so while preset is
high rst stays high, both flops are cleared, up and dn are low, and the pump's sources both run
into the dump node: no current reaches the filter. Every other instance ties off low (benches)
or to the deck's own preset (bench/pfdcp_lock.sp); the behavioural pfd_b ORs off into its reset.

**Measured.** A scratch deck at tt (pfd leaf alone, ref 1 ns ahead of fb, off high for 40 ns):
up and dn stay below 0.1 mV and upb at 1.7995 V while off is high; after off falls the up pulse
is 1.47 ns (1 ns error plus the reset pulse). pfd_b likewise. pll_top with the new port parsed and
ran 40 ns in a scratch deck. pfdcp bench after the change (signoff sim pfdcp --samples 0 -j 1, off tied low in the pd deck, to
the deck's preset in the locked run): tt reset pulse 409 ps, detector gain 82.2 %, static offset
-0.5 ps, spur -88.9 dBc; ss 528 ps, 88.7 %, -10.1 ps, -85.7 dBc; ff 332 ps, 83.4 %, +3.1 ps,
-90.7 dBc (before: tt 402 ps, 83.4 %, -0.4 ps, -89.1 dBc).

**Loop.** At ad2700c the loop bench at tt (`signoff sim signoff/tanktune.toml loop --corner tt -j 1`,
this session), the two-run form's ten reference cycles on the whole IP with pll_top's xpfd on
preset: count_ok 1, sign_ok 1, error 59.8 -> 30.7 ps, vctrl 0.781 V, 259 CPU s; the settling run locked
(locked 1, phase error -4.7 ps, settle 400 ns, step_agree_pct 18.86; 650 CPU s for the bench); the model bench
at tt (its decks with off tied low) ran: bw 1.180-2.044 MHz, pm 57.4 deg, jitter 1.168 ps.
bench/loop_behav.py's preset state now holds the reset chain as off leaves it. Not run: ss, ff.
