# flow: the range trim's register missed the fb-to-mod budget at the fast corner

**Seen.** After the range trim's law (41 − 4 r) and its tables in rtl/lms.sv (d016793), the flow
bench read setup −0.0408 ns at the fast corner (ff −40 C 1.95 V, 5 % derate; it was +0.050 ns):
`make flow` at d016793 (NUM_CORES=2), `signoff sim signoff/tanktune.toml flow --corner tt`.
The paths were the fb-domain outputs against their 1.5 ns from fb at the pin, clock tree
included: rtrim[2] −0.041 ns (fb tree 0.900 ns, the dfbbp_1's clock-to-Q 0.371 ns, three buf_6
repeaters and the output buffer 0.270 ns), trim[3] and trim[1] −0.032 ns (clock-to-Q 0.464 ns
into 29 fF).

**Cause.** One register held each trim bit and drove its pin, lms's own logic (the new tables'
decode, the search's compare, the restart constants) and the ref domain's status synchroniser.
Placed among those loads, far from its pin, its output crossed the block on repeaters. The fb
tree's 0.9 ns is the open part (the note "flow: fb's clock tree alone takes the 1.5 ns that code
and mod are given at ss").

**Fix** (rtl/lms.sv, rtl/tt_fb.sv, rtl/tt_logic.sv). `trim` and `rtrim` are now copies that
drive only their pins; the working registers `trim_w` and `rtrim_w` serve lms's logic and,
through tt_fb, the status synchronisers in tt_logic. Each copy is loaded at the same reset and in
the same branches, stepping from its own value (so that synthesis, which merges registers with
the same inputs, keeps both: the routed netlist holds rtrim[0-2], rtrim_w[0-2], trim[0-3],
trim_w[0-3]); they equal the working registers on every edge.

**Checked.** An Icarus comparison (a session test, not committed) of tt_fb and of tt_logic at
d016793 against this commit over the same random stimulus, every output after every edge of
either clock: tt_fb with random presets, channels, enables, windows, resets in and between runs
(with an fb edge in the reset, as the decks give accum's pipeline), and signs random, biased or
from a loop that walks the word to a target (targets beyond both ends saturate it); tt_logic with
random register writes, ready, and fb against ref. Seeds 21 and 22, 24 runs of 12000 fb edges
each: no difference; trim stepped 3759 and 2695 times, rtrim 113 and 79 times (range trim
searches and saturation steps), and the copies equalled the working registers throughout; at the
top 9 and 10 rtrim steps. Planted changes are caught: the copy's rtrim + 1 off at trim 5 (100986
differences), the search's rtrim off by one bit (67814), trim + 2 at 9 (2872).
`ngspice -b tests/cases/accum_cosim.sp`: accum_errors 0.

The flow on this commit's logic (`make flow`, NUM_CORES=2, on its sources before a comment in
rtl/lms.sv was reworded; flow bench as above): setup +0.019 ns at the
fast corner (rtrim[2], its copy's clock-to-Q 0.390 ns and one buf_12), −2.932 ns at the slow one
(TNS −604.0; band_search's band from the Gray count's synchroniser, as before), hold 0.471 /
0.168 ns slow / fast; 0 route, DRC and antenna violations. At d016793: −3.093 / −0.041 setup,
0.324 / 0.188 hold. The last landed figures (23f13ad): −2.747 / +0.050, 0.462 / 0.176.
