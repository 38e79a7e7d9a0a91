# tanktune interfaces: logic, real-number models, model bench and loop law

The fixed points where the logic, the real-number models, the model bench and the loop bench meet.
Each section names the file that holds the definition; that file's header is authoritative and this
page only says what crosses the boundary.

## 1. The fb-domain logic (`tt_fb`)
The accumulator and the LMS, clocked by fb (the DTC's output) [DR-3], with `sign` taken on fb's
falling edge [DR-15]. Ports and their meaning: the header of `rtl/tt_fb.sv`. The transistor loop runs
it through d_cosim with its configuration tied to constants (`bench/tt_fb_cosim.sv`: one input
vector, one output vector); in `tt_logic` the ref-domain top drives the configuration through named
synchronisers. Gain word: 12 bits, 1/16 DTC code per LO period.

## 2. The analog IP as a real-number model (`pll_analog_rn`)
Ports as `spice/pll_top.spice`'s, `ready` among them (the transistor top's own output since
issue 13: section 6), plus `vctrl`, `f_vco` as outputs and four test-only
inputs for the logic bench's fault cases (`vco_shift`, `vctrl_hold`, `vctrl_hold_v`, `dtc_scale`,
tied to 0 in normal use). Definition: `model/rn/pll_analog_rn.sv`; the block models and their
assertions: the document "Real-number models of the analog IP".

## 3. blocks.json (one corner's block measurements)
Written by the model bench into its run folder, SI units, keys documented in the header of
`bench/model.py`; read by `model/fit.py` (package `tt_params` for the real-number models) and by the
loop law. A block the bench does not measure is absent, never zero.

## 4. The loop law
`model/loop.py`: `loop_from_blocks(blocks, band, channel_hz, icp_code)` gives the loop of one band
and channel; bandwidth, phase margin and the phase-step response follow from it (its header holds
the equations).

## 5. Lock time from the logic
`python3 bench/logic.py --lock-time --params FILE --channel-mhz F --phase-deg P --workdir DIR`
runs the logic around the real-number models with one parameter file and prints `lock_us`; the
header of `bench/logic.py` says what it measures.

## 6. The transistor top's `ready` and the fb-to-mod budget
`spice/pll_top.spice` gives `ready`: the AND (one sky130hd and2_1) of the `ready` outputs of the
dtc and vco_core leaves, each an inverter on the leaf's start-up bypass gate, so it rises once both
bias filters have left their bypass and stays high while `en` is. The logic takes it through its
sync2 (`rtl/tt_logic.sv`). The fb-domain logic's outputs (mod, code) must settle within 1.5 ns of
fb's rising edge: the design flow's block contract, "The fb-to-mod budget", which the transistor
loop's d_cosim delay (bench/loop_tr.sp) takes whole.
