# layout: the ready buffer's kick into the tail filter

**Seen.** With the core's `ready` port added (an inverter SRn/SRp on byp, drawn in the start-up row
right of the bypass dummy SBX, its gate stubs up to the byp track), the vco bench's start-up deck
(bench/vco_start.sp) on the extracted core at tt gave the tail within 0.1 % of its final current
for good at 3955 ns after ib, against 3820 ns before (the same deck and session ngspice on the
core as drawn at 2b2d36d and on the new one, in one scratch folder); the bypass still opens at
3760 ns, and the port rises with it. The first drawing, with the port run down to the bottom
edge, read 3900 ns.

**Cause.** Each of the inverter's two gate stubs (byp, metal 3) crosses ibf's metal-2 track in the
start-up channel on its way from the row to the byp track: extracted byp-ibf rose from 0.48 to
0.76 fF. The bypass dummy SBX balances the falling byp (and tm) against the rising tmb in ibf;
the extra 0.28 fF of byp tipped that balance, so ibf is kicked low when the bypass opens and the
filter's 6 us time constant takes the tail's error out slowly (the note "layout: the extracted
tail settles in 11.6 us after start-up", its cause). The run to the bottom edge crossed ibf's line
from RF4 and added 0.09 fF of ready into ibf, which pushed the other way.

**Fix.** The ready port is labelled on the drains' joiner inside the cell (pll_top is hand-written
SPICE with no drawn top), and two dummy metal-3 stubs from an extension of the tmb track cross
ibf's track beside the inverter, adding 0.18 fF of tmb to ibf (byp-ibf 0.73, tmb-ibf 0.80 fF):
the tail within 0.1 % at 3890 ns at tt (error at 3.8 / 4.0 / 4.5 us: −0.140 / −0.050 / −0.010 %,
against −0.106 / −0.030 / +0.002 % before the port). A metal-3 bar along ibf's track between the
stubs added only 0.007 fF and was dropped. The 70 ns left lie after the bypass, and so after
`ready`: the band search then starts with the tail 0.14 % low instead of 0.11 %.
`signoff run signoff/vco_core.toml`: SIGNOFF PASS (drc, lvs, pex, core_range 97.5 / 126.8 /
61.1 MHz at tt / ss / ff, as before; the layout fault caught).
