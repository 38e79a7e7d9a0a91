// bias_rn: the bias block starts start_s after en rises (measured start-up); the DTC is ready
// ready_s after the bias (its bias filter settled). ready = both. en low stops both at once.
`timescale 1fs/1fs
module bias_rn import tt_params::*; (
  input  logic en,
  output logic bias_ok,   // bias currents flowing
  output logic ready      // bias and DTC started
);
  initial begin bias_ok = 1'b0; ready = 1'b0; end
  always @(posedge en) begin
    #(BIAS_START_S * 1e15) if (en) bias_ok = 1'b1;
    #(DTC_READY_S * 1e15) if (en) ready = 1'b1;
  end
  always @(negedge en) begin bias_ok = 1'b0; ready = 1'b0; end
endmodule
