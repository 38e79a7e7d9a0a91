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
