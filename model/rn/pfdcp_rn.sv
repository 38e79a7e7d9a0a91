// pfdcp_rn: tri-state detector and pump. up rises at ref's edge (moved by PUMP_OFFSET_S), dn at
// fb's; both reset PFD_RESET_S after both are high. The pump turns the pulses into charge:
//   q += KPD * Iup * t_up - KPD * Idn * t_dn,  Iup,dn = Icp (1 +- UP_DN_MISMATCH / 2),
//   Icp = ICP_A * (1 + ICP_STEP * (icp - ICP_CODE)),
// held off (no charge) in preset. q is the charge delivered so far (C), read by lpf_rn.
// Needs: up and dn not high together for long (> 1 ns: a reset that failed), bias started.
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
  int n_viol = 0, n_viol_bias = 0;
  real t_up, t_dn, icp_a;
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
  // long up and dn together: the reset above failed
  always @(posedge up or posedge dn) if (up && dn) begin
    #1e6 if (up && dn) begin n_viol++; $error("pfdcp_rn: up and dn high together for 1 ns"); end
  end
  // the pump closed (not preset) on an unbiased block: said once, counted every time
  always @(posedge up) if (preset == 1'b0 && !bias_ok) begin
    if (n_viol_bias++ == 0) $warning("pfdcp_rn: pump closed before the bias started");
    n_viol++;
  end
endmodule
