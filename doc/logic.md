# tanktune logic: parts and their rules

The logic of the architecture ("Logic"), in SystemVerilog for sky130hd, one module a file under
`rtl/`. What is built is marked; what is not is listed below and stands in `signoff/pending`.

| module | domain | state | rule |
|---|---|---|---|
| `accum` | fb | built | first-order, 16-bit fraction; carry → `mod` for the next reload; (r − ½) × gain → 8-bit DTC code, gain word in 1/16 code per LO period; first-order noise-shaped truncation of the code [DR-6]; `rhalf` = sign(r − ½) of the residue behind the code [DR-3] |
| `lms` | fb | built | sign-sign over windows of 2^(4+win) fb cycles; offset tap (SAFF trim) first, done after four reversals or settled windows [DR-2]; gain tap on sign × sign(r − ½) of the same edge [DR-3], 12-bit word, step 2^step LSB (one LSB 0.026 %) [DR-6]; `rtrim` step on saturation, `cal_fail` when both saturate; held while `freeze` |
| `tt_fb` | fb | built | accum + lms + sign taken on fb's falling edge [DR-15] + Gray-coded fb-edge count; port list fixed (interfaces between the helper tracks, section 1) |
| `band_search` | ref | built | three SAR decisions over 256 ref cycles, the nearer of the remaining pair over 512 each; a count equal to the expected one keeps the larger code (tie rule) [DR-1] |
| `seq` | ref | built | reset → ready → preset (pump off) → band search → icp from the band's table entry → close loop → LMS and lock detection; a write to channel or band restarts from preset [DR-4] |
| `lockdet` | ref | built | lock after four 64-cycle windows with count error ≤ 1, `pe_ok` (1 ns) every cycle and both signs [DR-11]; loss at a failed window or a ref − fb difference of ±2 since lock [DR-4] |
| `regs` | ref | built | write/read port: channel, band and icp overrides, pump table by band, LMS steps and enables, presets, status (lock, cal_fail, band, gain word, trims) |
| `sync2`, `tt_logic` | both | built | two-flop synchronisers and the Gray count are the only crossings |

## What is built and what is not (issue 6)

- The gain tap learns on the channel itself while its fraction is 0.05 or more from an integer,
  from a preset the host writes as 16 T_LO / LSB; the fixed calibration fraction with the word
  scaled to the channel's LO period (rule 1 below) is not built.
- The pump trim comes from a per-band table in `regs` that the host fills from the bands' measured
  gains; the logic does not measure a band's gain itself [DR-14].
- `pe_ok` (every cycle's ref–fb error within 1 ns) needs a window comparator that the analog IP
  does not have; the logic bench ties it to 1, so lock rests on the count and both-signs
  conditions there.
- The logic bench (`python3 bench/logic.py`, `make logic`) builds tt_logic with the real-number
  models (model/rn, typical parameters) in Verilator and runs the cases in tests/cases/logic;
  cases that fail stay in as listed misses (the bench prints them by name). Its Icarus reset test
  prints unknown_outputs. `--lock-time` gives lock_us for the model bench.

## Rules taken from the second review of the plan

These two rules answer cases of the second plan review (doc/design_review.rst); the parts they
bind are not built yet, and each case stands in `signoff/pending` until its part and its test exist.

1. **Gain calibration away from the integer channel.** The LMS gain tap has no usable gradient
   while the residue sweeps slower than the loop bandwidth, and none at all on an integer channel.
   The gain tap therefore calibrates on a fixed calibration fraction well away from an integer
   (frac near ½), the word is then scaled by the ratio of LO periods to the channel, and the gain
   tap is frozen while the channel's fraction lies within 0.05 of an integer. `cal_fail` may not be
   raised by a frozen tap. Test (with the LMS): the logic bench and the model run 1.8001 GHz and
   1.8 GHz and show the gain word held and no `cal_fail`.
2. **Band-search windows.** One count in a 64-cycle window is ≈ 56 MHz at the oscillator, nearly
   two bands, and a tie has no rule; a wrong early decision cannot be undone by the final choice
   between two neighbours. The search uses 256-cycle windows for its first three decisions and
   512 for the last two measurements (1792 cycles, ≈ 16.9 µs with settling, inside the 40 µs lock
   budget), and a count equal to the expected count is decided by the stated rule (towards the
   higher band). Test (with the band search): target 3.60 GHz between codes 8 and 9 over start-up
   phases, in the logic bench and the model; vctrl at lock within 0.46–1.34 V.
