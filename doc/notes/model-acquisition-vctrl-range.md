# Model: the acquisition from preset leaves the oscillator's fitted vctrl range (open)

**Seen.** With the models' assertions in (issue 13, part 5), the logic bench's run mode
(`bench/logic.py --lock-time`, from the IP's reset values with only the channel written) fires
`vco.vctrl_range` in most normal runs: in the model bench at tt (`signoff sim signoff/tanktune.toml
model --corner tt`, on the logic of 1d07973) 58 episodes over 60 lock runs and 8 spur runs, each
within the first microsecond after the loop closes: vctrl falls to 0.28-0.30 V, below the 0.30 V
end of the oscillator's fitted curves, with the pump's output at the 0 V rail for 0.1-0.6 us,
then the loop pulls in and locks at 0.68-1.12 V. At 815eb63 with the logic of 58460c7 (tracks A1 and A2
merged): 58 / 59 / 58 episodes over the bench's 68 logic runs at tt / ss / ff, and in the logic
bench (`python3 bench/logic.py` on the parameter files of 89f134a) in 31 of its 32 cases at one
corner or more, depending on the start phase and the corner. Extending the model bench's vco ramp down to
0.20 V (grid 0.14-1.50 V, a scratch run at tt, +16 CPU s) did not help: vctrl then fell to
0.13 V, the new end, because below 0.36 V the band's gain is small and the loop pushes further.

**Cause.** The sequencer releases preset with whatever phase the divider and the DTC have against
the reference; the tri-state detector then sees up to a reference period of error, and the pump's
full current for several ns a cycle into C2 (0.29 pF) drives its output to the rail; vctrl
follows through R3 and C3 (6 ns), and the loop slips cycles until the detector's frequency
action pulls it in. The model gives figures there from the held curve end (the frequency stops
moving below 0.30 V) and from a pump whose current does not fall near the rail, so the first
microsecond of each acquisition, and the lock time by that much, rests on extrapolation.

**Fix (open).** Close the loop near phase alignment (release preset, or restart the divider, at a
reference edge so that the first fb edge lands near ref's: the sequencer), or measure the
oscillator and the pump over the whole 0-1.8 V the pump can drive (the ramp from 0 V costs about
60 CPU s a corner at 12 mV/ns). Until then the model bench counts `vco.vctrl_range` in its lock and
spur runs, prints the count (`assert_fires`) and lets that one name pass (ACQ_ASSERTS in
bench/model.py); any other firing in those runs fails the bench.
