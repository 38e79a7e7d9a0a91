// tt_fb -- the fb-domain logic of tanktune: accumulator and LMS.
//
// tanktune architecture, "Logic"; tanktune interfaces,
// section 1.  Clock: fb, the DTC output (design review DR-3).  The transistor
// loop runs this module through d_cosim with the configuration tied to
// constants; in tt_logic the ref-domain top drives the configuration through
// named synchronisers (quasi-static: it changes only while the sequencer
// holds this block in reset or the LMS off).
//
// sign is taken on fb's falling edge [DR-15]: the sign flop resolves ref
// against fb's rising edge and its output settles within clk_to_sign
// (about 0.3 ns) of it, half an fb period (>= 4 ns) before the falling edge.
// The flop `sgn_f` samples it there; at the next rising edge it is paired
// with `rh_q`, sign(r - 1/2) of the residue that delayed the same edge
// (accum's rhalf captured at that edge) [DR-3], and both go to the LMS.
//
// With off_en = gain_en = 0 the gain word stays at gain_preset and the
// codes and moduli are those of accum alone.
//
// Ports
//   clk          in   fb, DTC output; rising edge updates code and mod
//   rst_n        in   asynchronous active-low reset; loads the presets
//   sign         in   sign flop output (1: ref's edge before fb's)
//   nint[4:0]    in   integer part of N (14 or 15)
//   frac[15:0]   in   fractional part of N, 1/65536
//   gain_preset[11:0] in  gain word at reset, 1/16 DTC code per LO period
//   trim_preset[3:0]  in  sign flop offset trim at reset
//   rtrim_preset[2:0] in  DTC range trim at reset
//   off_en       in   LMS offset tap enable
//   gain_en      in   LMS gain tap enable (acts once the offset tap is done)
//   freeze       in   1: gain tap held (fraction within 0.05 of an integer)
//   win[2:0]     in   LMS decision window, 2^(4+win) fb cycles
//   step[1:0]    in   gain tap step, 2^step LSBs of the word
//   mod[1:0]     out  pscnt swallow count for the next reload
//   code[7:0]    out  DTC code for the next divider edge
//   trim[3:0]    out  sign flop offset trim
//   rtrim[2:0]   out  DTC range trim
//   trim_w, rtrim_w  out  the same two, lms's working copies: the status reads these, so
//                     that trim and rtrim each drive only their pins (the fb-to-mod budget)
//   gain[11:0]   out  gain word in use
//   off_done     out  offset tap converged
//   cal_fail     out  gain word and rtrim both saturated (sticky to this block's
//                     reset; tt_logic keeps the sticky copy across PRESETs)
//   conv         out  the gain tap converged (lms, the rule for `learnt`)
//   cnt_gray[7:0] out fb-edge count, Gray-coded, for the ref domain
//   dith         in   1: accum's learning dither on (a random sub-LSB in its
//                     truncation, wherever the logic lets the gain tap learn: the
//                     calibration channel and channels 0.05 or more from an
//                     integer); defaults to 0, so a wrapper that leaves it
//                     unconnected (the transistor loop's) runs without it
//   split        in   1: near-integer learning by period doublets (accum), from
//                     the time the gain tap runs (gain_en and off_done: the search
//                     and the loop's settling see none) until `conv`, the tap
//                     learning on the doublets' edges, then frozen as `freeze`
//                     says; defaults to 0, like dith
//   fast         in   1: the first learn since the cold reset (lms: short windows
//                     until `conv`, and the range trim search); defaults to 0
//
// Reset: every output is a flop with a reset value; none is unknown after
// reset.
`timescale 1ns/1ps

module tt_fb (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sign,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    input  logic [11:0] gain_preset,
    input  logic [3:0]  trim_preset,
    input  logic [2:0]  rtrim_preset,
    input  logic        off_en,
    input  logic        gain_en,
    input  logic        freeze,
    input  logic [2:0]  win,
    input  logic [1:0]  step,
    output logic [1:0]  mod,
    output logic [7:0]  code,
    output logic [3:0]  trim,
    output logic [2:0]  rtrim,
    output logic [3:0]  trim_w,    // trim and rtrim again, lms's working copies (status)
    output logic [2:0]  rtrim_w,
    output logic [11:0] gain,
    output logic        off_done,
    output logic        cal_fail,
    output logic [7:0]  cnt_gray,
    output logic        conv,
    input  logic        dith = 1'b0,
    input  logic        split = 1'b0,
    input  logic        fast = 1'b0
);

    logic rhalf, rh_q, rv, rv_q, sgn_f;
    logic rlow;                      // accum: the residue below 1/8 (lms: a split's range trim step)
    // the gain word's next value (lms to accum's product one edge ahead)
    logic g_alt, g_cst, g_up, g_dn;
    logic [11:0] g_altv;
    logic [1:0]  g_ck;
    logic [3:0]  g_sh, g_shu;
    logic [7:0]  g_off;
    logic [7:0] cnt;

    accum u_accum (
        .clk, .rst_n, .nint, .frac, .gain,
        .mod, .code, .rhalf, .rv, .rlow, .dith, .split(split && gain_en && off_done && !conv),
        .g_alt, .g_altv, .g_cst, .g_ck, .g_up, .g_dn, .g_sh, .g_shu, .g_off
    );

    // sign on fb's falling edge [DR-15]
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sgn_f <= 1'b0;
        else        sgn_f <= sign;

    // rhalf (and rv) of the residue that delayed this edge, captured at the edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin rh_q <= 1'b0; rv_q <= 1'b0; end
        else        begin rh_q <= rhalf; rv_q <= rv; end

    lms u_lms (
        .clk, .rst_n, .sgn(sgn_f), .rh(rh_q), .rv(rv_q), .rlow,
        .off_en, .gain_en, .freeze, .fast, .split, .n({nint, frac}), .win, .step,
        .gain_preset, .trim_preset, .rtrim_preset,
        .gain, .trim, .rtrim, .trim_w, .rtrim_w, .off_done, .cal_fail, .conv,
        .g_alt, .g_altv, .g_cst, .g_ck, .g_up, .g_dn, .g_sh, .g_shu, .g_off
    );

    // fb-edge count for band search and lock detection, Gray-coded so that
    // the ref domain's synchroniser sees at most one bit change at a time
    // (one register: the binary count is decoded from it, cnt)
    for (genvar i = 0; i < 8; i++) begin : g_bin
        assign cnt[i] = ^(cnt_gray >> i);
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cnt_gray <= '0;
        else        cnt_gray <= (cnt + 8'd1) ^ ((cnt + 8'd1) >> 1);

endmodule
