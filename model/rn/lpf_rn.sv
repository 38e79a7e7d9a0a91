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
// Assertion, printed once at the start of an episode, out of preset only:
//   lpf.vctrl_range  vctrl outside VPRE_LO_V-VPRE_HI_V (0.42-1.38 V, the range over which the
//                    loop's bandwidth and margin are judged and a channel must lock) for longer
//                    than OUT_S (2 us) at a stretch, held or the loop's own: the loop sits, or is
//                    railed, outside it. The swing of an acquisition from preset passes it for
//                    0.1-0.6 us (the logic bench's lock-time runs); the episode ends 10 mV inside.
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
  localparam real OUT_S = 2e-6, HYST_V = 0.01;
  real t_out = -1.0;               // since when vctrl has been outside (-1: inside)
  bit  bad_v = 1'b0;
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
    if (!preset && (v3 < VPRE_LO_V || v3 > VPRE_HI_V)) begin
      if (t_out < 0.0) t_out = $realtime * 1e-15;
      if (!bad_v && $realtime * 1e-15 - t_out > OUT_S) begin
        $display("ASSERT lpf.vctrl_range: vctrl %.3f V outside %.2f-%.2f V for %.1f us at %.3f us",
                 v3, VPRE_LO_V, VPRE_HI_V, OUT_S * 1e6, $realtime * 1e-9);
        bad_v = 1'b1;
      end
    end else if (preset || (v3 > VPRE_LO_V + HYST_V && v3 < VPRE_HI_V - HYST_V)) begin
      t_out = -1.0; bad_v = 1'b0;
    end
  endtask
  always @(posedge ref_clk) begin
    for (int k = 0; k < NSTEP - 1; k++) begin step(); #(H_S * 1e15); end
    step();
  end
endmodule
