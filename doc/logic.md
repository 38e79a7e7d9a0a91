# tanktune logic: parts and their rules

The logic of the architecture ("Logic"), in SystemVerilog for sky130hd, one module a file under
`rtl/`. What is built now is marked; the rest is planned and stands in `signoff/pending`.

| module | domain | state | rule |
|---|---|---|---|
| `accum` | fb | built | first-order, 16-bit fraction; carry → `mod` for the next reload; (r − ½) × gain → 8-bit DTC code; changes within 2 ns of fb's edge [DR-3] |
| `lms` | fb | planned | sign-sign, offset tap (SAFF trim, converges first) and gain tap (sign × sign(r − ½)), 12-bit gain word, step ≤ 0.05 %, `rtrim` step on saturation, `cal_fail` when both saturate [DR-2, DR-6] |
| `band_search` | ref | planned | Gray-coded fb-edge count sampled in the ref domain [DR-1] |
| `seq` | ref | planned | reset → bias settle → preset → band search → icp from channel → close loop → LMS → lock; a write to int, frac or band restarts from preset [DR-4] |
| `lockdet` | ref | planned | lock after four 64-cycle windows of count error ≤ 1; loss at a running ref − fb difference of ±2 [DR-4] |
| `regs` | ref | planned | address/data port: int, frac, band and icp overrides, LMS steps and enables, status |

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
