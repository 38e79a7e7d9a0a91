// vco_rn: f = (1 + vco_shift) * F_band(vctrl), F_band the measured curve of the band,
// interpolated linearly between its vctrl points (tt_params VCO_VCTRL_V, VCO_F_HZ); with
// vco_kscale k (test input, 0 means 1) f = (1 + vco_shift) (F_band(0.9) + k (F_band(vctrl) - F_band(0.9))).
// No oscillation (f = 0) before the tail's current is up (tail_ok from bias_rn: the bias started
// and the tail filter's start-up bypass open, TAIL_READY_S after it).
// Assertions, each printed once at the start of an episode ("ASSERT vco.<check>: ..."):
//   vco.vctrl_range  vctrl outside the fitted curves' span 0.30-1.50 V while the loop holds it
//                    (check: not preset, not held); outside it the curve is held at its end;
//                    the episode ends once vctrl has stayed 10 mV inside for IN_S (100 ns, twelve
//                    reference periods): the pump's ripple at the edge is one episode
//   vco.band_known   band X or Z while the oscillator runs (Icarus only: Verilator is two-state)
`timescale 1fs/1fs
module vco_rn import tt_params::*; (
  input  real        vctrl,
  input  logic [3:0] band,
  input  real        vco_shift,
  input  real        vco_kscale,
  input  logic       tail_ok,
  input  logic       check,     // 1: vctrl is the loop's own (not preset, not held)
  output real        f_vco      // Hz, twice the LO
);
  int n_viol = 0;               // episodes, both checks
  localparam real IN_S = 100e-9;
  bit out_v = 1'b0, out_b = 1'b0;
  real t_in = -1.0;             // since when vctrl has been back inside (-1: not)
  function automatic real curve(int b, real v);
    int i;
    if (v <= VCO_VCTRL_V[0]) return VCO_F_HZ[b][0];
    if (v >= VCO_VCTRL_V[NV-1]) return VCO_F_HZ[b][NV-1];
    i = 0;
    while (v > VCO_VCTRL_V[i+1]) i++;
    return VCO_F_HZ[b][i] + (VCO_F_HZ[b][i+1] - VCO_F_HZ[b][i])
           * (v - VCO_VCTRL_V[i]) / (VCO_VCTRL_V[i+1] - VCO_VCTRL_V[i]);
  endfunction
  always @(vctrl or band or vco_shift or vco_kscale or tail_ok or check) begin
    if (!tail_ok) f_vco = 0.0;
    else begin
      if ($isunknown(band)) begin
        if (!out_b) begin n_viol++; $display("ASSERT vco.band_known: band is %b", band); end
        out_b = 1'b1;
      end else begin
        out_b = 1'b0;
        if (vco_kscale == 0.0) f_vco = (1.0 + vco_shift) * curve(int'(band), vctrl);
        else f_vco = (1.0 + vco_shift) * (curve(int'(band), 0.9)
                     + vco_kscale * (curve(int'(band), vctrl) - curve(int'(band), 0.9)));
      end
      if (check && (vctrl < VCO_VCTRL_V[0] || vctrl > VCO_VCTRL_V[NV-1])) begin
        if (!out_v) begin
          n_viol++;
          $display("ASSERT vco.vctrl_range: vctrl %.3f V outside the fitted %.2f-%.2f V (band %0d) at %.3f us",
                   vctrl, VCO_VCTRL_V[0], VCO_VCTRL_V[NV-1], band, $realtime * 1e-9);
        end
        out_v = 1'b1; t_in = -1.0;
      end else if (!check) begin
        out_v = 1'b0; t_in = -1.0;
      end else if (vctrl > VCO_VCTRL_V[0] + 0.01 && vctrl < VCO_VCTRL_V[NV-1] - 0.01) begin
        if (t_in < 0.0) t_in = $realtime * 1e-15;
        if ($realtime * 1e-15 - t_in > IN_S) out_v = 1'b0;
      end else t_in = -1.0;
    end
  end
endmodule
