// dtc_rn: fb rises t_d after the divider's rising edge,
//   t_d = DTC_OFFSET_S + code * lsb + DTC_INL_S[code],
//   lsb = DTC_LSB_S * (1 + DTC_RTRIM_UNIT * (rtrim - DTC_RTRIM_FIT)) * s,  s = dtc_scale (0: 1),
// the code read at the input edge. fb falls DTC_OFFSET_S after the input falls. No output
// before ready (start-up). Needs: the code settled DTC_SETTLE_S before the input edge.
`timescale 1fs/1fs
module dtc_rn import tt_params::*; (
  input  logic       in,
  input  logic [7:0] code,
  input  logic [2:0] rtrim,
  input  real        dtc_scale,
  input  logic       ready,
  output logic       out
);
  int n_viol = 0;
  real t_code = -1.0, lsb, td;
  always @(code or rtrim) t_code = $realtime * 1e-15;
  initial out = 1'b0;
  always @(posedge in) if (ready) begin
    if ($realtime * 1e-15 - t_code < DTC_SETTLE_S) begin
      n_viol++; $warning("dtc_rn: code changed %.3g s before the input edge", $realtime * 1e-15 - t_code);
    end
    lsb = DTC_LSB_S * (1.0 + DTC_RTRIM_UNIT * (real'(rtrim) - DTC_RTRIM_FIT))
          * (dtc_scale == 0.0 ? 1.0 : dtc_scale);
    td = DTC_OFFSET_S + real'(code) * lsb + DTC_INL_S[code];
    #(td * 1e15) out = 1'b1;
  end
  always @(negedge in) if (ready) begin
    #(DTC_OFFSET_S * 1e15) out = 1'b0;
  end
endmodule
