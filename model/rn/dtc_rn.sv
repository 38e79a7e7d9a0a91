// dtc_rn: fb rises t_d after the divider's rising edge,
//   t_d = DTC_OFFSET_S + code * lsb + DTC_INL_S[code],
//   lsb = DTC_LSB_RTRIM_S[rtrim] * s,  s = dtc_scale (0: 1),
// DTC_LSB_RTRIM_S[r] the least-squares LSB at the trim the INL was measured at (DTC_RTRIM_FIT)
// scaled by the full scale (codes 0 and 255) measured at trim r over that at DTC_RTRIM_FIT (the
// model bench's DTC deck), so a trim step moves the LSB as the leaf does, not by a linear law.
// The code is read at the input edge. fb falls DTC_OFFSET_S after the input falls. No output
// before dtc_ok (bias_rn: the bias started and the DTC's start-up bypass open).
// Assertions, each printed once at the start of an episode ("ASSERT dtc.<check>: ..."):
//   dtc.code_stable   the code changed less than DTC_SETTLE_S before the input edge, or during
//                     the ramp (input edge to output edge): the DTC reads its code all along it
//   dtc.code_known    code or rtrim X or Z at the input edge (Icarus only: Verilator is two-state)
//   dtc.delay_range   code * lsb + INL outside the measured range at this trim, 0 to 255
//                     DTC_LSB_RTRIM_S[rtrim] (1 % of it as margin): a scaled DTC beyond it
`timescale 1fs/1fs
module dtc_rn import tt_params::*; (
  input  logic       in,
  input  logic [7:0] code,
  input  logic [2:0] rtrim,
  input  real        dtc_scale,
  input  logic       dtc_ok,
  output logic       out
);
  int n_viol = 0;                 // episodes, all checks
  real t_code = -1.0, lsb, td, fs;
  bit  ramp = 1'b0, cyc_bad = 1'b0, bad_code = 1'b0, bad_x = 1'b0, bad_rng = 1'b0;
  always @(code or rtrim) begin
    t_code = $realtime * 1e-15;
    if (ramp) begin
      if (!bad_code) begin
        n_viol++;
        $display("ASSERT dtc.code_stable: code changed to %0d during the ramp at %.3f us", code, $realtime * 1e-9);
      end
      bad_code = 1'b1; cyc_bad = 1'b1;
    end
  end
  initial out = 1'b0;
  always @(posedge in) if (dtc_ok) begin
    if ($realtime * 1e-15 - t_code < DTC_SETTLE_S) begin
      if (!bad_code) begin
        n_viol++;
        $display("ASSERT dtc.code_stable: code changed %.3g s before the input edge at %.3f us",
                 $realtime * 1e-15 - t_code, $realtime * 1e-9);
      end
      bad_code = 1'b1; cyc_bad = 1'b1;
    end
    if ($isunknown(code) || $isunknown(rtrim)) begin
      if (!bad_x) begin n_viol++; $display("ASSERT dtc.code_known: code %b rtrim %b", code, rtrim); end
      bad_x = 1'b1;
    end else bad_x = 1'b0;
    lsb = DTC_LSB_RTRIM_S[rtrim] * (dtc_scale == 0.0 ? 1.0 : dtc_scale);
    td = DTC_OFFSET_S + real'(code) * lsb + DTC_INL_S[code];
    fs = 255.0 * DTC_LSB_RTRIM_S[rtrim];
    if (td - DTC_OFFSET_S < -0.01 * fs || td - DTC_OFFSET_S > 1.01 * fs) begin
      if (!bad_rng) begin
        n_viol++;
        $display("ASSERT dtc.delay_range: %.1f ps above the offset at code %0d, rtrim %0d: outside the measured 0-%.1f ps",
                 (td - DTC_OFFSET_S) * 1e12, code, rtrim, fs * 1e12);
      end
      bad_rng = 1'b1;
    end else bad_rng = 1'b0;
    ramp = 1'b1;
    #(td * 1e15) out = 1'b1;
    ramp = 1'b0;
    if (!cyc_bad) bad_code = 1'b0;   // a clean cycle ends the episode
    cyc_bad = 1'b0;
  end
  always @(negedge in) if (dtc_ok) begin
    #(DTC_OFFSET_S * 1e15) out = 1'b0;
  end
endmodule
