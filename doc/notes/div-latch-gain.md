# div2: first latch sizing did not toggle

**Seen.** The first cut of div2 (lvt pairs W = 3–4 µm, L = 0.15, about 0.5 kΩ loads, 0.7 mA tails)
driven at 3.6 GHz with 0.25 V peak on each tank side: a kick at the outputs died away within two
clock cycles and the outputs sat at the balanced point (20 mV of clock feed-through, no division).

**Cause.** Too little loop gain in the latches. At these current densities the kit's short-channel
devices give gm/Id of only about 5 V⁻¹ (about 1.7 mS at 0.35 mA for W = 4 µm lvt), so gm·RL ≈ 0.85:
the hold pair cannot regenerate and the master-slave ring has gain below one. The tail also sat in
triode (common source at 0.18 V) because the clock gate bias was too low for the clock-pair Vgs.

**Fix.** Wider track and hold pairs (lvt, W = 10 µm: lower density, gm·RL ≈ 2), loads raised to
about 0.75 kΩ (0.6 V single-ended swing at 0.8 mA), clock gate bias raised so the tails keep
0.25 V or more at ss. The divider then toggles from below 3.5 GHz to above 7 GHz at tt.
