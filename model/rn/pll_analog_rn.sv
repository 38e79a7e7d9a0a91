// pll_analog_rn: real-number model of tanktune's analog IP, wired as spice/pll_top.spice wires
// the transistor leaves (tanktune architecture, section "Loop"). Port list fixed by the
// interfaces between the helper tracks, section 2.
//
// STUB: ports only; outputs held at safe values. The block models (vco_rn, divchain_rn, dtc_rn,
// pfdcp_rn, lpf_rn, saff_rn, bias_rn) replace this body.
`timescale 1ns/1fs
module pll_analog_rn (
  input  logic       ref_clk,     // 120 MHz reference, driven by the bench
  input  logic       en,          // bias enable (0 during reset)
  input  logic       preset,      // filter tied to vmid, pump held off
  input  logic [3:0] band, icp, trim,
  input  logic [2:0] rtrim,
  input  logic [7:0] code,
  input  logic [1:0] mod,
  output logic       fb,          // DTC output, the fb-domain clock
  output logic       sign,        // sign flop output (1: ref's edge before fb's)
  output logic       ready,       // bias and DTC started (the sequencer waits for it)
  output real        vctrl,       // V
  output real        f_vco,       // Hz, oscillator (twice the LO)
  // test-only inputs for the logic bench's fault cases (tie to 0 in normal use)
  input  real        vco_shift,   // relative frequency offset of the oscillator (0.005 = +0.5 %)
  input  logic       vctrl_hold,  // 1: vctrl held at vctrl_hold_v (a rail), pump ignored
  input  real        vctrl_hold_v,
  input  real        dtc_scale    // multiplies the DTC's LSB (0 means 1.0); <1 makes its range short
);
  initial begin
    fb = 1'b0; sign = 1'b0; ready = 1'b0; vctrl = 0.9; f_vco = 3.6e9;
  end
endmodule
