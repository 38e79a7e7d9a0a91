// tb_open_rn: self-check of pll_analog_rn with the loop open (vctrl held): for a few bands,
// vctrl points and moduli, the oscillator's frequency against the tt_params curve at that point,
// and the divider's ratio N = 14 + mod from fb's period over a counted number of cycles.
// Prints "tb_open_rn: failures = <n>" and ends with $fatal when n > 0.
`timescale 1fs/1fs
module tb_open_rn;
  import tt_params::*;
  logic ref_clk = 0, en = 0, preset = 1, vctrl_hold = 1;   // preset: the pump off (no charge) while vctrl is held
  logic [3:0] band = 0, icp = 8, trim = 8;
  logic [2:0] rtrim = 3'(DTC_RTRIM_FIT);
  logic [7:0] code = 128;
  logic [1:0] mod = 0;
  logic fb, sign, ready, ref_d, fb_d;
  real vctrl, f_vco, vhold = 0.9;
  int failures = 0;
  pll_analog_rn dut (.ref_clk, .en, .preset, .pre_lvl(2'd0), .band, .icp, .trim, .rtrim, .code, .mod,
    .fb, .sign, .ref_d, .fb_d, .ready, .vctrl, .f_vco, .vco_shift(0.0), .vco_kscale(0.0), .vctrl_hold, .vctrl_hold_v(vhold),
    .dtc_scale(0.0));
  always #(0.5e15 / REF_HZ) ref_clk = ~ref_clk;
  localparam int NCYC = 20;   // fb periods counted a case
  task automatic one(int b, int iv, int m);
    real t0, t1, n_meas, f_tab;
    band = 4'(b); vhold = VCO_VCTRL_V[iv]; mod = 2'(m);
    repeat (3) @(posedge fb);             // the new modulus in effect
    f_tab = VCO_F_HZ[b][iv];
    if (f_vco < f_tab * (1 - 1e-9) || f_vco > f_tab * (1 + 1e-9)) begin
      failures++; $display("FAIL band %0d v %.2f: f_vco %.6e, table %.6e", b, vhold, f_vco, f_tab);
    end
    @(posedge fb); t0 = $realtime * 1e-15;
    repeat (NCYC) @(posedge fb);
    t1 = $realtime * 1e-15;
    n_meas = (t1 - t0) / NCYC * f_tab / 2.0;   // LO cycles a divider period
    if (n_meas < 14 + m - 1e-4 || n_meas > 14 + m + 1e-4) begin
      failures++; $display("FAIL band %0d v %.2f mod %0d: N = %.6f", b, vhold, m, n_meas);
    end else $display("band %2d vctrl %.2f V mod %0d: f_vco %.4f GHz, N = %.6f", b, vhold, m, f_vco * 1e-9, n_meas);
  endtask
  initial begin
    #10e6 en = 1;
    @(posedge ready);
    one(0, 0, 0); one(5, 3, 1); one(8, 5, 2); one(10, 4, 1); one(15, NV - 1, 0); one(12, 7, 2);
    $display("tb_open_rn: failures = %0d", failures);
    if (failures > 0) $fatal(1, "tb_open_rn failed");
    $finish;
  end
endmodule
