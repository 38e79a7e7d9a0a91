// saff_rn: the sign flop samples ref at fb's rising edge: sign = 1 when ref's edge came before
// fb's by more than the flop's offset,
//   lead = t_fb - t_ref (the ref edge nearest fb's),  sign = (lead > off),
//   off = SAFF_OFFSET_S + (trim - 8) * SAFF_TRIM_STEP_S
// (trim 8 centred; a larger trim asks ref to lead by more). A negative offset lets a ref edge
// up to |off| after fb's still read 1, so the decision waits |off| after fb (the flop's ref path
// is then the faster one); ref edges more than half a reference period before fb count as
// after it (ref low then). Sign valid SAFF_CLK_TO_SIGN_S after fb (>= |off|: 300 ps against
// at most 8.8 ps of trim).
// Assertion, printed once at the start of an episode: saff.trim_known (trim X or Z at fb's edge;
// Icarus only: Verilator is two-state).
`timescale 1fs/1fs
module saff_rn import tt_params::*; (
  input  logic       ref_clk,
  input  logic       ck,
  input  logic [3:0] trim,
  output logic       sign
);
  real t_ref = -1.0;
  bit  bad_x = 1'b0;
  initial sign = 1'b0;
  always @(posedge ref_clk) t_ref = $realtime * 1e-15;
  always @(posedge ck) begin : decide
    real t_ck, off, lead;
    logic s;
    t_ck = $realtime * 1e-15;
    if ($isunknown(trim)) begin
      if (!bad_x) $display("ASSERT saff.trim_known: trim %b at %.3f us", trim, $realtime * 1e-9);
      bad_x = 1'b1;
    end else bad_x = 1'b0;
    off  = SAFF_OFFSET_S + (real'(trim) - 8.0) * SAFF_TRIM_STEP_S;
    if (off < 0.0) #(-off * 1e15);            // a ref edge up to |off| late still counts
    lead = t_ck - t_ref;                      // t_ref: the latest ref edge by now
    s = (lead > off) && (lead < 0.5 / REF_HZ);
    #((SAFF_CLK_TO_SIGN_S - (off < 0.0 ? -off : 0.0)) * 1e15) sign = s;
  end
endmodule
