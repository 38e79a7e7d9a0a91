# Top: the preset levels 0.42 and 1.38 V cannot go through the filter's preset switches

**Seen.** The band's gain count [DR-14] presets vctrl to 0.42 V and to 1.38 V (rtl/band_search.sv,
pre_lvl 1 and 2). The filter's preset switches (xschem/lpf.sch, MS1 and MS2) are NMOS with their
gates at `preset` (vdd): at 1.38 V they have 0.42 V of gate drive against a threshold raised by
1.38 V of source-to-body bias, so they are off and vctrl would stop near vdd minus one threshold
(about 1.0-1.1 V), not at the high level. The lpf has no vdd and no inverted preset for a
transmission gate, and its ports are used by eight benches.

**Fix.** A leaf of its own, `prelvl` (xschem/prelvl.sch), between the logic and the filter in
spice/pll_top.spice: a 7:16:7 res_high_po_1p41 string (40.7 kOhm at tt, on only while preset is
high, 44 uA), an NMOS switch from the 0.42 V tap to vctrl, a PMOS switch from the 1.38 V tap to
vctrl, and the decode that gives the lpf its preset (`pf`) only at level 0, so the lpf's switches
are off while a level drives vctrl. C1 then follows vctrl through R1 + R3 (122 kOhm, about 0.9 us);
its current through the tap's source leaves vctrl a few mV off the tap over a count.

**Measured** (bench/top_levels.sp: bias, prelvl and lpf, 13.7 fF of oscillator load, the logic's
timing of 64 settling and 512 counting cycles a level; signoff sim through a scratch configuration
that adds the deck as a bench with cells bias, prelvl, lpf; at 0e99566 on 9198a22, landed as
178aafe with the same bias, prelvl and lpf; 21 CPU s a corner):

| corner | taps (unloaded) | vctrl mean over the count, low / high | span | string |
|---|---|---|---|---|
| tt | 0.4200 / 1.3797 V | 0.4236 / 1.3701 V | 0.946 V | 44.2 uA |
| ss | 0.3992 / 1.3105 V | 0.4045 / 1.2979 V | 0.893 V | 35.0 uA |
| ff | 0.4410 / 1.4485 V | 0.4432 / 1.4421 V | 0.999 V | 55.5 uA |

The taps are 7/30 and 23/30 of vdd at every corner (as vmid is 1/2), so the span the count sees
moves with the supply: -1.4 % (tt), -6.9 % (ss), +4.1 % (ff) against the 0.96 V the logic assumes
(gdev = 512 x 0.96 V x K_VCO / (2 N f_ref)); the pump trim follows inversely (Icp about 7 % high at
ss, 4 % low at ff). One count is 12 % of gdev. Open: the real-number filter (model/rn/lpf_rn.sv)
takes 0.42 / 1.38 V at every corner; these figures are the measured values for it.

With preset low both switches are off and the string is unpowered: vctrl on the floating filter
drifts -0.0003 mV/us at tt and -0.016 mV/us at ss (about 0.1 nA into 7 pF, against the pump's
200 uA). After the high level the bias block's vmid (16 kOhm) is pulled up by the filter's charge:
vctrl is 0.906 V at tt and 0.890 V at ss 64 cycles after level 0 returns (vmid 0.887 / 0.842 V),
which the loop pulls in after the pump trim.
