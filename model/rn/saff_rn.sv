// saff_rn: the sign flop samples ref at fb's rising edge: sign = 1 when ref's edge came
// before fb's by more than the flop's offset, offset = SAFF_OFFSET_S + (trim - 8) * SAFF_TRIM_STEP_S
// (trim 8 centred; a larger trim asks ref to lead by more). Ref's edges more than half a
// reference period before fb count as after it (ref low then). Sign valid SAFF_CLK_TO_SIGN_S later.
`timescale 1fs/1fs
module saff_rn import tt_params::*; (
  input  logic       ref_clk,
  input  logic       ck,
  input  logic [3:0] trim,
  output logic       sign
);
  real t_ref = -1.0, lead;
  logic s;
  initial sign = 1'b0;
  always @(posedge ref_clk) t_ref = $realtime * 1e-15;
  always @(posedge ck) begin
    lead = $realtime * 1e-15 - t_ref;
    s = (lead > SAFF_OFFSET_S + (real'(trim) - 8.0) * SAFF_TRIM_STEP_S) && (lead < 0.5 / REF_HZ);
    #(SAFF_CLK_TO_SIGN_S * 1e15) sign = s;
  end
endmodule
