// bias_rn: the bias block starts BIAS_START_S after en rises (measured start-up); from then the
// DTC's bias filter and the oscillator's tail filter start, each behind its self-timed bypass:
//   dtc_ok  = en for BIAS_START_S + DTC_READY_S   (the DTC's bypass open and its ramp current set)
//   tail_ok = en for BIAS_START_S + TAIL_READY_S  (the tail's bypass open and its current set)
//   ready   = dtc_ok & tail_ok, at BIAS_START_S + max(DTC_READY_S, TAIL_READY_S) after en,
// as spice/pll_top.spice ANDs the two leaves' start-up timers. en low stops all at once.
// Assertion: bias.en_known (en X or Z; Icarus only, Verilator is two-state).
`timescale 1fs/1fs
module bias_rn import tt_params::*; (
  input  logic en,
  output logic bias_ok,   // bias currents flowing
  output logic dtc_ok,    // the DTC's ramp current up
  output logic tail_ok,   // the oscillator's tail current up
  output logic ready      // both
);
  bit bad_en = 1'b0;
  int start = 0;          // counts en's rises: a timer of an earlier start does nothing
  initial begin bias_ok = 1'b0; dtc_ok = 1'b0; tail_ok = 1'b0; end
  assign ready = dtc_ok & tail_ok;
  always @(posedge en) begin : up
    int k;
    k = ++start;
    #(BIAS_START_S * 1e15) if (en && k == start) bias_ok = 1'b1;
  end
  always @(posedge bias_ok) begin : dtc_up
    int k;
    k = start;
    #(DTC_READY_S * 1e15) if (en && k == start) dtc_ok = 1'b1;
  end
  always @(posedge bias_ok) begin : tail_up
    int k;
    k = start;
    #(TAIL_READY_S * 1e15) if (en && k == start) tail_ok = 1'b1;
  end
  always @(negedge en) begin bias_ok = 1'b0; dtc_ok = 1'b0; tail_ok = 1'b0; end
  // assertion, once at the start of each episode
  always @(en) begin
    if ($isunknown(en) && !bad_en) $display("ASSERT bias.en_known: en is %b", en);
    bad_en = $isunknown(en);
  end
endmodule
