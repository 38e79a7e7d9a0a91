// accum -- first-order fractional accumulator and DTC code, fb clock domain.
//
// Clocked by fb, the DTC output (tanktune architecture, "Logic"; design review
// DR-3), so that the code it writes changes only after the DTC's own edge.
//
// Which residue goes with which divider edge
// -----------------------------------------
// Let T be the LO period, N = nint + f the ratio (f = frac / 2^16), and acc_n
// the accumulator value (as a fraction of 1) after the update made at fb edge
// n-1.  At fb edge n the logic forms
//     {c_n, acc_{n+1}} = acc_n + f,           mod_n = (nint - 14) + c_n.
// The pscnt samples mod at its reload, >= 3.5 ns after div edge n; fb edge n
// is div edge n plus the DTC delay (< 1.3 ns) and mod settles < 2 ns after
// it, so mod_n sets the division D_n = nint + c_n of the cycle that runs from
// div edge n to div edge n+1.  Summing the divisions:
//     t_div(n) = sum_{k<n} D_k T = (n nint + sum_{k<n} c_k) T
//             = (n N + acc_0 - acc_n) T,
// because acc_{k+1} = acc_k + f - c_k.  Divider edge n is therefore early
// against the ideal n N T by acc_n T, a sawtooth of up to one LO period.  The
// DTC cancels it by delaying divider edge n+1 by acc_{n+1} T (plus a
// constant): the residue to use with edge n+1 is the one computed at fb edge
// n together with the carry c_n that set the length of the same cycle.  The
// DTC takes the code at its next input edge, div edge n+1, so `code` is
// registered at fb edge n from acc_{n+1}, the new residue, never the old.
// `rhalf` is acc[15], the sign of (r - 1/2) of the residue now in use for
// the next edge: it is valid from fb edge n to fb edge n+1 and belongs to
// edge n+1 (tt_fb pairs it with that edge's sign, DR-3).
//
// Code:  x = 128 + (r - 1/2) * gain / 16, with r = acc_{n+1} in [0, 1) and
// gain in 1/16 code per LO period: the ideal gain is 16 T / LSB = 16 * 563 ps
// / 2.34 ps ~ 3850 at 1776 MHz (3710-3900 over 1750-1840 MHz), so the 12-bit
// word saturates (4095) just where the LO period passes the DTC's full scale
// of 256 LSB, and one step of the word is 0.026 % of the gain (the LMS step
// rule, <= 0.05 %, DR-6).  The gain word of the first cut, in 1/8 code, is
// half of this one for the same gain.
//
// First-order noise-shaped truncation [DR-6]: x is formed with 8 bits below
// the code's LSB; the kept error e (0 <= e < 1 LSB) is added to the next x:
//     v_n = x_n + e_{n-1},   code_n = floor(v_n),   e_n = v_n - code_n
// so code_n = x_n + e_{n-1} - e_n: the truncation error reaches the DTC
// delay as (1 - z^-1) e, first-order high-passed (zero at DC, 2 LSB peak-to-
// peak at most), where the loop filter removes it, in place of a fixed
// rounding error that repeats with the residue and falls in band as a spur.
// e starts at 1/2, so the first codes equal a plain rounding.  When x lies
// outside 0..255 the code clamps and e keeps only v's fraction, so e stays
// bounded.
//
// Learning dither (second plan review, case 1): with `dith` = 1 a random
// u, uniform in [0, 1) LSB (eight bits of a 15-bit LFSR, x^15 + x^14 + 1,
// stepped eight times an edge), is added inside the truncation:
//     v_n = x_n + e_{n-1} + u_n,   code_n = floor(v_n),   e_n = v_n - code_n
// so code_n = x_n + u_n + e_{n-1} - e_n: u reaches the DTC unshaped (mean
// 1/2 LSB, a constant the loop takes up; 0.29 LSB, 0.7 ps, rms) and the
// kept error e becomes random.  The logic sets it wherever the gain tap
// learns: at its calibration channel (1770 MHz, fraction 3/4) and on any
// channel 0.05 or more from an integer.  On a fraction of small
// denominator (3/4, 1/4, 5/8) the residues take a few values and, with a
// noiseless loop, each residue class's code, its truncation error
// e_{n-1} - e_n and so the sign flop's decisions are fixed: the sign-sign
// gain tap then balances the counts of signs (a median) and the truncation
// pattern that goes with each half of the residues, not the classes' mean
// errors, and settled 0.2-0.36 % off the DTC's least-squares gain at tt
// (doc/notes/logic-cal-integer.md, doc/notes/logic-channel-dither.md).
// With u the classes spread over neighbouring codes, the loop's phase moves
// by a fraction of an LSB from edge to edge, and e no longer repeats with
// the residue, so the tap finds the mean.  Cost: the white 0.29 LSB rms on
// fb in lock on every learning channel, an estimate of about 0.23 ps rms of
// LO jitter in quadrature (note logic-channel-dither).  A whole LSB after
// the truncation (c4fee54) cost 0.5 LSB rms and left e repeating (7-10 LSB
// off at fractions 1/8, 5/8); a dither shaped by (1 - z^-1), or one on the
// sign flop's trim, leaves the loop's phase still and did not move the word
// off the median (tried, same note).  `dith` = 0 (the default, and a
// frozen near-integer channel) leaves the code as above, bit for bit, and
// the LFSR holds.
//
// Timing: mod, code and rhalf are flops on clk's rising edge, no logic after
// them; the co-simulation gives them an explicit output delay (< 2 ns
// required).  Reset: async active-low; acc = 1/2, code = 128 (mid-scale: the
// code of residue 1/2 at any gain), mod = 1 (a /15 cycle, valid for either
// nint), e = 1/2, the LFSR at 1.  No output is unknown after reset.

`timescale 1ns/1ps

module accum (
    input  logic        clk,      // fb, DTC output, rising edge
    input  logic        rst_n,    // asynchronous, active low
    input  logic [4:0]  nint,     // integer part of N, 14 or 15
    input  logic [15:0] frac,     // fractional part of N, 1/65536 steps
    input  logic [11:0] gain,     // DTC gain, 1/16 code per LO period
    output logic [1:0]  mod,      // pscnt swallow count for the next reload
    output logic [7:0]  code,     // DTC code for the next divider edge
    output logic        rhalf,    // 1: the residue behind `code` is >= 1/2
    input  logic        dith = 1'b0  // 1: learning dither on (default off)
);

    logic [15:0] acc;             // residue r = acc / 2^16
    logic [16:0] sum;             // {carry, new residue}
    logic signed [16:0] rc;       // r - 1/2, in 1/2^16 units, -32768..32767
    logic signed [29:0] prod;     // (r - 1/2) * gain, 1/2^20 code units
    logic signed [17:0] x;        // (r - 1/2) * gain in 1/256 code, |x| < 2^16
    logic signed [18:0] v;        // 128 + x + e, 1/256 code
    logic [7:0]  e;               // kept truncation error, 1/256 code
    logic [7:0]  code_next;
    logic [1:0]  mod_next;
    logic [14:0] lfsr;            // learning dither source
    logic [14:0] lfsr8;           // the LFSR eight steps on
    logic [7:0]  u;               // the dither, 1/256 code, uniform in [0, 1) LSB

    assign sum  = {1'b0, acc} + {1'b0, frac};
    assign rc   = $signed({1'b0, sum[15:0]}) - 17'sd32768;
    assign prod = rc * $signed({1'b0, gain});
    assign x    = 18'(prod >>> 12);                    // floor to 1/256 code
    assign u    = dith ? lfsr[7:0] : 8'd0;
    assign v    = 19'sd32768 + 19'(x) + $signed({11'd0, e}) + $signed({11'd0, u});
    // the LFSR stepped eight times an edge, so that each edge's u is eight new bits
    always_comb begin
        lfsr8 = lfsr;
        for (int i = 0; i < 8; i++) lfsr8 = {lfsr8[13:0], lfsr8[14] ^ lfsr8[13]};
    end
    assign code_next = (v < 0) ? 8'd0 : (v > 19'sd65535) ? 8'd255 : v[15:8];
    // nint is 14 or 15, so nint - 14 + carry is 0..2
    assign mod_next  = 2'(nint - 5'd14 + {4'd0, sum[16]});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= 16'h8000;
            mod  <= 2'd1;
            code <= 8'd128;
            e    <= 8'h80;
            lfsr <= 15'd1;
        end else begin
            acc  <= sum[15:0];
            mod  <= mod_next;
            code <= code_next;
            e    <= v[7:0];
            if (dith) lfsr <= lfsr8;
        end
    end

    assign rhalf = acc[15];

endmodule
