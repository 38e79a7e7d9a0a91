// vco_rn: f = (1 + vco_shift) * F_band(vctrl), F_band the measured curve of the band,
// interpolated linearly between its vctrl points (tt_params VCO_VCTRL_V, VCO_F_HZ).
// Needs: vctrl within 0.3-1.5 V (the curves' span; outside it the curve is held at its end),
// a known band, the bias started (no oscillation before: f = 0).
`timescale 1fs/1fs
module vco_rn import tt_params::*; (
  input  real        vctrl,
  input  logic [3:0] band,
  input  real        vco_shift,
  input  real        vco_kscale,
  input  logic       bias_ok,
  input  logic       check,     // 1: vctrl is the loop's own (not preset, not held)
  output real        f_vco      // Hz, twice the LO
);
  int n_viol = 0;
  bit out = 1'b0;
  function automatic real curve(int b, real v);
    int i;
    if (v <= VCO_VCTRL_V[0]) return VCO_F_HZ[b][0];
    if (v >= VCO_VCTRL_V[NV-1]) return VCO_F_HZ[b][NV-1];
    i = 0;
    while (v > VCO_VCTRL_V[i+1]) i++;
    return VCO_F_HZ[b][i] + (VCO_F_HZ[b][i+1] - VCO_F_HZ[b][i])
           * (v - VCO_VCTRL_V[i]) / (VCO_VCTRL_V[i+1] - VCO_VCTRL_V[i]);
  endfunction
  always @(vctrl or band or vco_shift or vco_kscale or bias_ok) begin
    if (!bias_ok) f_vco = 0.0;
    else begin
      if ($isunknown(band)) begin n_viol++; $error("vco_rn: unknown band"); end
      else if (vco_kscale == 0.0) f_vco = (1.0 + vco_shift) * curve(int'(band), vctrl);
      else f_vco = (1.0 + vco_shift) * (curve(int'(band), 0.9)
                   + vco_kscale * (curve(int'(band), vctrl) - curve(int'(band), 0.9)));
      // said on each way out of the range, counted at every step outside it
      if (check && (vctrl < 0.3 || vctrl > 1.5)) begin
        if (!out) $warning("vco_rn: vctrl %.3f V outside 0.3-1.5 V", vctrl);
        out = 1'b1; n_viol++;
      end else out = 1'b0;
    end
  end
endmodule
