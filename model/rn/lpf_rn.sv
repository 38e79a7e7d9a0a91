// lpf_rn: the drawn filter, cpout = v2 on C2, R1 + C1 (v1) across it, R3 to vctrl = v3 on
// C3 plus the oscillator's vctrl load:
//   C2 dv2/dt = i_cp - (v2 - v1)/R1 - (v2 - v3)/R3
//   C1 dv1/dt = (v2 - v1)/R1
//   (C3 + Cload) dv3/dt = (v2 - v3)/R3
// integrated forward at a fixed step h = 1/(REF_HZ NSTEP), NSTEP steps from each reference edge
// (h is 0.52 ns against the shortest time constant R3 (C3 + Cload), 9 ns); the pump's charge since
// the last step lands on C2. preset ties v1 and v3 to the preset level (the switches): VMID_V, or
// for the band's gain measurement [DR-14] VPRE_LO_V / VPRE_HI_V (pre_lvl 1 / 2: taps of the bias
// block's vmid divider, 0.42 and 1.38 V, the ends of the oscillator gain's range; not in tt_params
// until the bias bench measures them); vctrl_hold ties all three to vctrl_hold_v. v2 stays within
// the pump's rails 0..VDD_V.
`timescale 1fs/1fs
module lpf_rn import tt_params::*; #(parameter int NSTEP = 16) (
  input  logic ref_clk,
  input  real  q,
  input  logic preset,
  input  logic [1:0] pre_lvl,
  input  logic vctrl_hold,
  input  real  vctrl_hold_v,
  output real  vctrl
);
  localparam real H_S = 1.0 / (REF_HZ * NSTEP);
  localparam real VPRE_LO_V = 0.42, VPRE_HI_V = 1.38;
  real vpre;
  real v1 = VMID_V, v2 = VMID_V, v3 = VMID_V, q_last = 0.0, i1, i3;
  initial vctrl = VMID_V;
  task automatic step();
    v2 += (q - q_last) / C2; q_last = q;
    if (v2 < 0.0) v2 = 0.0; if (v2 > VDD_V) v2 = VDD_V;
    i1 = (v2 - v1) / R1; i3 = (v2 - v3) / R3;
    v2 -= (i1 + i3) * H_S / C2;
    v1 += i1 * H_S / C1;
    v3 += i3 * H_S / (C3 + VCTRL_LOAD_F);
    vpre = (pre_lvl == 2'd1) ? VPRE_LO_V : (pre_lvl == 2'd2) ? VPRE_HI_V : VMID_V;
    if (preset) begin v1 = vpre; v3 = vpre; v2 = vpre; end
    if (vctrl_hold) begin v1 = vctrl_hold_v; v2 = vctrl_hold_v; v3 = vctrl_hold_v; end
    vctrl = v3;
  endtask
  always @(posedge ref_clk) begin
    for (int k = 0; k < NSTEP - 1; k++) begin step(); #(H_S * 1e15); end
    step();
  end
endmodule
