# vco: an nfet_01v8 follower is dead over the low part of the control range

**Seen.** The varactor anode, driven by an nfet_01v8 source follower from vctrl (W = 10 um,
L = 0.5 um, 20-40 uA), stayed at 0.00-0.03 V for vctrl from 0.3 to 0.66 V; the oscillator gain
there was 0-23 MHz/V, then 227-683 MHz/V above it.

**Cause.** With its body on vss the follower's Vgs is 0.6-0.8 V (threshold plus body effect,
DC sweep at tt), so it cannot follow a control voltage below about 0.6 V.

**Fix.** The main anode follower is a native nfet_03v3_nvt (a = vctrl + 0.1 V over the whole
0.3-1.5 V range); its taps (res_high_po) make the other anode levels, and a low-Vt follower
(nfet_01v8_lvt) makes the lowest one (vctrl - 0.6 V), which is meant to act only in the upper
half of the range. The native follower's gate is small (4 um x 0.5 um), so vctrl sees about
14 fF in all.
