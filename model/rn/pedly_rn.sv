// pedly_rn: the lock detector's two delay lines: ref_d and fb_d follow ref and fb by DELAY_S
// (both edges). The logic samples ref at fb_d and fb at ref_d (tanktune logic, "pe_ok"), so
// their delay sets the width of its ref-fb error window [DR-11].
//   ref_d(t) = ref(t - DELAY_S),  fb_d(t) = fb(t - DELAY_S)
// Design: a chain of kit delay cells, 1 ns at typical; its spread over the corners is that of
// a gate chain (tanktune logic, "pe_ok"). Not in tt_params: the block has no bench of its own
// yet, so the delay is this module's parameter.
// Assertion, printed once at the start of an episode: pedly.in_known (ref or fb X or Z at a
// rising edge of either; Icarus only: Verilator is two-state).
`timescale 1fs/1fs
module pedly_rn #(parameter real DELAY_S = 1.0e-9) (
  input  logic ref_clk,
  input  logic fb,
  output logic ref_d,
  output logic fb_d
);
  bit bad_x = 1'b0;
  initial begin ref_d = 1'b0; fb_d = 1'b0; end
  always @(posedge ref_clk or posedge fb) begin
    if (($isunknown(ref_clk) || $isunknown(fb)) && !bad_x) $display("ASSERT pedly.in_known: ref %b fb %b", ref_clk, fb);
    bad_x = $isunknown(ref_clk) || $isunknown(fb);
  end
  // one delayed assignment for each edge (Verilator)
  always @(posedge ref_clk) ref_d <= #(DELAY_S * 1e15) 1'b1;
  always @(negedge ref_clk) ref_d <= #(DELAY_S * 1e15) 1'b0;
  always @(posedge fb)      fb_d  <= #(DELAY_S * 1e15) 1'b1;
  always @(negedge fb)      fb_d  <= #(DELAY_S * 1e15) 1'b0;
endmodule
