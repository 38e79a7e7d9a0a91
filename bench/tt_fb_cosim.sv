// tt_fb_cosim -- the transistor loop's wrapper of rtl/tt_fb.sv for ngspice's d_cosim (Icarus,
// simulation="ivlng"): the ports in the order of the deck's input and output vectors, and the
// quasi-static configuration the ref-domain top would drive tied to constants here (tanktune
// interfaces, section 1).
//
// Tied: LMS off (off_en = gain_en = 0, freeze = 1), decision window and step at their smallest,
// sign-flop trim preset at mid code 8.  With the LMS off the gain word stays at gain_preset and
// the codes and moduli are the accumulator's (rtl/accum.sv), noise-shaped truncation included.
// The range trim comes out of the logic (rtrim), as the logic holds it, and drives the DTC.
`timescale 1ns/1ps
module tt_fb_cosim (
    input  logic        clk,            // fb
    input  logic        rst_n,
    input  logic        sign,           // sign flop output
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    input  logic [11:0] gain_preset,    // 1/16 DTC code per LO period
    input  logic [2:0]  rtrim_preset,
    output logic [1:0]  mod,
    output logic [7:0]  code,
    output logic [2:0]  rtrim
);
    logic [3:0]  trim;
    logic [11:0] gain;
    logic        off_done, cal_fail;
    logic [7:0]  cnt_gray;

    tt_fb u_fb (
        .clk(clk), .rst_n(rst_n), .sign(sign), .nint(nint), .frac(frac),
        .gain_preset(gain_preset), .trim_preset(4'd8), .rtrim_preset(rtrim_preset),
        .off_en(1'b0), .gain_en(1'b0), .freeze(1'b1), .win(3'd0), .step(2'd0),
        .mod(mod), .code(code), .trim(trim), .rtrim(rtrim), .gain(gain),
        .off_done(off_done), .cal_fail(cal_fail), .cnt_gray(cnt_gray));
endmodule
