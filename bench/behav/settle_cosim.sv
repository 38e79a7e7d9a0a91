// settle_cosim -- the logic of the settling run (bench/loop_settle.sp) for ngspice's d_cosim
// (Icarus): rtl/tt_fb.sv, the fb-domain logic, and the digital half of the carrier-free divider
// chain (bench/behav/divchain_cosim.sv), in one module with one input and one output vector
// (one Icarus simulation a process: a second d_cosim instance of Icarus cannot start).
//
// The channel and presets come from plusargs that bench/loop_settle.py writes into the run's
// include (+nint= +frac= +gain= +rtrim=, and the divider's +t_sample= +t_high= +nxt0=), so the
// deck's instance lines stay fixed.
//
// tt_fb is tied as the transistor loop ties it (bench/tt_fb_cosim.sv): LMS off (off_en =
// gain_en = 0, freeze = 1), decision window and step at their smallest, sign-flop trim preset at
// mid code 8. With the LMS off the gain word stays at the preset and code and mod are the
// accumulator's (rtl/accum.sv), noise-shaped truncation included; rtrim stays at its preset.
// code and rtrim leave 0.3 ns after fb's rising edge (the flops' clock-to-output, as in the
// transistor loop's d_cosim delay); mod goes straight to the divider, which samples it as the
// counter does.
`timescale 1ps/1fs
module settle_cosim (
    input  logic        clk,            // fb
    input  logic        rst_n,
    input  logic        sign,           // sign flop output
    input  logic        hit,            // div above vdd/2 (bench/behav/vcodiv.sp)
    output logic [7:0]  code_o,         // to the DTC
    output logic [2:0]  rtrim_o,
    output logic        pulse,          // to bench/behav/vcodiv.sp
    output logic        arm,
    output logic [13:0] nxt
);
    int nint, frac, gain, rtrim_p;
    logic [4:0]  nint_w;
    logic [15:0] frac_w;
    logic [11:0] gain_w;
    logic [2:0]  rtrim_w;
    logic [1:0]  mod;
    logic [7:0]  code;
    logic [2:0]  rtrim;
    logic [3:0]  trim;
    logic [11:0] gain_q;
    logic        off_done, cal_fail;
    logic [7:0]  cnt_gray;

    initial begin
        if (!$value$plusargs("nint=%d", nint)) $fatal(1, "settle_cosim: +nint missing");
        if (!$value$plusargs("frac=%d", frac)) $fatal(1, "settle_cosim: +frac missing");
        if (!$value$plusargs("gain=%d", gain)) $fatal(1, "settle_cosim: +gain missing");
        if (!$value$plusargs("rtrim=%d", rtrim_p)) $fatal(1, "settle_cosim: +rtrim missing");
        nint_w = 5'(nint);
        frac_w = 16'(frac);
        gain_w = 12'(gain);
        rtrim_w = 3'(rtrim_p);
    end

    tt_fb u_fb (
        .clk(clk), .rst_n(rst_n), .sign(sign), .nint(nint_w), .frac(frac_w),
        .gain_preset(gain_w), .trim_preset(4'd8), .rtrim_preset(rtrim_w),
        .off_en(1'b0), .gain_en(1'b0), .freeze(1'b1), .win(3'd0), .step(2'd0),
        .mod(mod), .code(code), .trim(trim), .rtrim(rtrim), .gain(gain_q),
        .off_done(off_done), .cal_fail(cal_fail), .cnt_gray(cnt_gray));

    assign #300 code_o = code;
    assign #300 rtrim_o = rtrim;

    divchain_cosim u_div (.hit(hit), .mod(mod), .pulse(pulse), .arm(arm), .nxt(nxt));
endmodule
