// pfdcp_rn: tri-state detector and pump. up rises at ref's edge (moved by PUMP_OFFSET_S), dn at
// fb's; both reset PFD_RESET_S after both are high. The pump turns the pulses into charge:
//   q += KPD * Iup * t_up - KPD * Idn * t_dn,  Iup,dn = Icp (1 +- UP_DN_MISMATCH / 2),
//   Icp = ICP_A * (1 + ICP_STEP * (icp - ICP_CODE)),
// held off (no charge) in preset. q is the charge delivered so far (C), read by lpf_rn.
// Assertions, each printed once at the start of an episode ("ASSERT pfdcp.<check>: ..."):
//   pfdcp.up_dn_overlap  up and dn high together longer than the reset pulse PFD_RESET_S plus
//                        OVERLAP_MARGIN_S: a reset that failed, or pulses the fit never saw
//   pfdcp.bias_started   the pump closed (not preset) and pulsing before the bias started
//   pfdcp.icp_known      icp X or Z at a reset (Icarus only: Verilator is two-state)
`timescale 1fs/1fs
module pfdcp_rn import tt_params::*; (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic [3:0] icp,
  input  logic       preset,
  input  logic       bias_ok,
  output logic       up,
  output logic       dn,
  output real        q
);
  localparam real OVERLAP_MARGIN_S = 100e-12;   // against the model's own exact PFD_RESET_S
  int n_viol = 0;                               // episodes, all checks
  real t_up, t_dn, icp_a, t_both = -1.0;
  bit bad_ov = 1'b0, bad_bias = 1'b0, bad_x = 1'b0;
  initial begin up = 1'b0; dn = 1'b0; q = 0.0; end
  function automatic real charge(real dt_up, real dt_dn);
    icp_a = ICP_A * (1.0 + ICP_STEP * (real'(icp) - ICP_CODE));
    if (preset || !bias_ok) return 0.0;
    return KPD * icp_a * ((1.0 + 0.5 * UP_DN_MISMATCH) * dt_up - (1.0 - 0.5 * UP_DN_MISMATCH) * dt_dn);
  endfunction
  always @(posedge ref_clk) begin
    #(PUMP_OFFSET_S > 0.0 ? PUMP_OFFSET_S * 1e15 : 0.0);
    if (!up) begin up = 1'b1; t_up = $realtime * 1e-15; end
  end
  always @(posedge fb) begin
    #(PUMP_OFFSET_S < 0.0 ? -PUMP_OFFSET_S * 1e15 : 0.0);
    if (!dn) begin dn = 1'b1; t_dn = $realtime * 1e-15; end
  end
  always @(posedge up or posedge dn) if (up && dn) begin
    #(PFD_RESET_S * 1e15);
    q += charge($realtime * 1e-15 - t_up, $realtime * 1e-15 - t_dn);
    up = 1'b0; dn = 1'b0;
  end
  // up and dn together too long: looked at the margin after both went high, so each reset
  // is one evaluation; a good one ends the episode
  always @(posedge up or posedge dn) if (up && dn) begin : overlap
    real t0;
    t0 = $realtime * 1e-15; t_both = t0;
    if ($isunknown(icp)) begin
      if (!bad_x) begin n_viol++; $display("ASSERT pfdcp.icp_known: icp %b", icp); end
      bad_x = 1'b1;
    end else bad_x = 1'b0;
    #((PFD_RESET_S + OVERLAP_MARGIN_S) * 1e15);
    if (up && dn && t_both == t0) begin
      if (!bad_ov) begin
        n_viol++;
        $display("ASSERT pfdcp.up_dn_overlap: up and dn high together over %.0f ps at %.3f us",
                 (PFD_RESET_S + OVERLAP_MARGIN_S) * 1e12, $realtime * 1e-9);
      end
      bad_ov = 1'b1;
    end else bad_ov = 1'b0;
  end
  // the pump closed (not preset) on an unbiased block
  always @(posedge up) begin
    if (!preset && !bias_ok) begin
      if (!bad_bias) begin
        n_viol++;
        $display("ASSERT pfdcp.bias_started: pump closed before the bias started at %.3f us", $realtime * 1e-9);
      end
      bad_bias = 1'b1;
    end else bad_bias = 1'b0;
  end
endmodule
