# layout: the extracted tail settles in 11.6 us after start-up, not 0.8 us (open)

**Seen.** The vco bench's start-up run (bench/vco_start.sp: 20 uA stepped into ib, tank shorted)
on the extracted core at tt (scratch copy with the layout key on vco_core in tanktune.toml;
`signoff sim signoff/tanktune.toml vco --corner tt`, 566 s user): tail_ready_ns 11590 with
tail_bypass_ns 3755, against 785 and 3625 on the schematic. With the ibf track beside the byp and
tm tracks in the start-up channel it read 16665.

**Cause.** When the self-timed bypass opens, the switching nodes kick the filtered tail gate ibf
(3.6 pF behind the 6 us filter) through capacitance the schematic does not hold: extracted byp-ibf
0.48 fF and tm-ibf 0.37 fF, most of it at the bypass switch SBY and its stubs (was 1.01 and 0.58 fF
before ibf took the channel's far track). About 0.25-0.4 mV on ibf moves the tail current by more
than the 0.1 % the figure allows (the schematic's kick is 0.05 %: the note "noise: the
oscillator's phase noise is set by the tail current's flicker, through p", its start-up part),
and the filter's time constant then takes it out over several microseconds.

**Open.** The drawing cannot bring the coupling near the schematic's zero. Charge cancellation at
the switch (a half-size dummy driven by the opposite phase), a longer bypass or a larger share of
the filter's capacitance would be the circuit's answer; until then the start-up's lock-time share
is the extracted 11.6 us, not 0.8 us, which still lies inside the 40 us lock time.

**Fix (charge cancellation).** A dummy SBX, nfet 0.42/0.15 as SBY, with its gate on tmb (which rises
as byp falls) and its source and drain on ibf, drawn beside SBY in the start-up channel, its gate
on an extension of the tmb track; its gate charge offsets what the falling byp and tm couple into
ibf. Sized on the extracted core with the vco bench's start-up deck (bench/vco_start.sp in a
scratch run folder, the dummy's width changed in the extracted netlist; about 2 CPU s a run),
tail within 0.1 % for good from (ns after ib steps):

| SBX width (um) | tt | ss | ff |
|---|---|---|---|
| none | 11585 | 1560 (the note's run) | 9015 (the note's run) |
| 0.42 | 3855 | 3981 | 3580 |
| 0.63 | 3825 | 3986 | 3550 |
| 0.84 | 3800 | 6481 | 3525 |
| 1.05 | 820 | 8446 | 3500 |

(widths swept on the extraction of a layout with a 1.26 um dummy drawn; drawn at 0.63 um it read
3795 / 5876 / 3525, its own extracted coupling to tmb being larger; drawn at 0.42 um, 3815 / 3986 /
3545.) 0.42 um is kept: the smallest kick at ss, where
the tail before the bypass opens already sits 0.08-0.10 % above its operating point. What is left
at every corner is a fast dip of about 0.1 % in the 50 ns the bypass takes to open (the dummy's
channel forms only once tmb is a threshold above ibf), so the tail is ready about when the bypass
opens (3.3-4.0 us), not at the schematic's 0.8 us. The lock time does not yet count it (pending
model-lock-time-tail-start).
