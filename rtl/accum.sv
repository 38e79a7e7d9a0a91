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
// is div edge n plus the DTC delay, up to 1.66 ns at tt and 1.93 ns at ss (at
// code 255, the DTC's figures), so mod must settle within 3.5 ns less that
// delay of fb edge n: 1.84 ns at tt, 1.57 ns at ss (the fb-to-mod budget,
// tanktune flow, the block contract).  With mod settled in time, mod_n sets
// the division D_n = nint + c_n of the cycle that runs from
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
// Period doublets (`split` = 1: a channel within 0.05 of an integer while
// the DTC's gain is not yet learnt; tanktune logic, "The gain word from
// reset").  Near an integer the residue crawls (1200 edges a sweep at
// 1800.1 MHz), the loop tracks the DTC's gain error as it goes, and the
// sign-sign tap on sign(r - 1/2) sees no gradient.  A doublet moves one
// whole LO period from the divider to the DTC for one edge: at fb edge n
// the division of cycle n is one shorter (mod - 1) and the code for edge
// n+1 one period larger (x + gain / 16 codes: 16 gain in 1/256 code), so
// divider edge n+1 comes T early and the DTC delays it T more; at edge n+1
// the division is one longer (mod + 1) with the plain code, so edge n+2 is
// where it always was.  fb edge n+1 is then off by the DTC's error over one
// period, delta T (delta its gain error), and edge n+2, the return, is not:
// the sign of the doublet's edge against its return edge's is the sign of
// the gain error, edge by edge, with no help from the residue's crawl (the
// loop's slow error is common to the two adjacent edges).  lms takes these
// two edges only (`rv`), `rhalf` 1 on the doublet's edge, 0 on the return.
// In general, with s_n in {0, 1} the periods moved to the code of edge n,
//     D_n = nint + c_n - (s_{n+1} - s_n),  code_{n+1} = floor(v_n + 16 gain s_{n+1})
// and acc, the residue, is not touched: the accumulator's phase and mean
// ratio are unchanged, and a doublet always ends on the next edge (a pair
// boundary: no phase step when `split` falls).  So that a doublet fits in
// more than one residue class of a fraction of small denominator (1805 MHz
// is 15 + 1/24), the split moves the code's centre from 128 to gain / 32,
// x = r gain / 16 (a constant delay, taken up by the loop, and a step of
// 128 - gain / 32 codes, about 20 ps, when the split ends): a doublet then
// fits wherever r gain / 16 + gain / 16 <= 255, residues below 255 / (gain
// / 16) - 1 (0.076 of the period at gain 3788, 0.061 at 3845, the trim
// rule's word at 1806 MHz: at least one class of any denominator up to
// 16), and where both its moduli lie in 0..2.  Why mod never leaves 0..2:
// with nint 14 or 15 the plain modulus nint - 14 + c_n is 0..2; doublets
// are isolated (s_n and s_{n+1} never both 1), so mod_n is the plain
// modulus less 1 at a doublet's first edge, checked there to be >= 0, or
// plus 1 at its second, checked at the first from the next carry (that of
// acc_{n+1} + f) to be <= 2; otherwise it is the plain one.  On the
// channels that split (nint 15 with f < 0.05, or nint 14 with f > 0.95)
// both checks pass on all but the rare edges around a carry's change.
// (The first form, a half-period split, leaves fb T/2 off on alternate
// edges: doc/notes/logic-split-half-period.md.)
//
// Timing: mod, code, rhalf and rv are flops on clk's rising edge, no logic
// after them; the co-simulation gives them an explicit output delay.  The
// requirement is the fb-to-mod budget above: mod valid within 1.57 ns of
// fb's edge at ss (3.5 ns, the pscnt's earliest sample after div edge n,
// less the DTC's 1.93 ns at code 255).
//
// Reset: async active-low; acc = 1/2, code = 128 (mid-scale: the code of
// residue 1/2 at any gain), mod = 1 (a /15 cycle, valid for either nint),
// e = 1/2, the LFSR at 1, no period moved.  No output is unknown after reset.

`timescale 1ns/1ps

module accum (
    input  logic        clk,      // fb, DTC output, rising edge
    input  logic        rst_n,    // asynchronous, active low
    input  logic [4:0]  nint,     // integer part of N, 14 or 15
    input  logic [15:0] frac,     // fractional part of N, 1/65536 steps
    input  logic [11:0] gain,     // DTC gain, 1/16 code per LO period
    output logic [1:0]  mod,      // pscnt swallow count for the next reload
    output logic [7:0]  code,     // DTC code for the next divider edge
    output logic        rhalf,    // 1: the residue behind `code` is >= 1/2 (split: a doublet's edge)
    output logic        rv,       // 1: `code`'s edge is a gain sample (split: a doublet's or its return)
    input  logic        dith = 1'b0,  // 1: learning dither on (default off)
    input  logic        split = 1'b0  // 1: period doublets (default off)
);

    logic [15:0] acc;             // residue r = acc / 2^16
    logic [16:0] sum;             // {carry, new residue}
    logic [16:0] sum2;            // the next edge's sum: its carry
    logic signed [16:0] rc;       // r - 1/2, in 1/2^16 units, -32768..32767
    logic signed [29:0] prod;     // (r - 1/2) * gain, 1/2^20 code units
    logic signed [17:0] x;        // (r - 1/2) * gain in 1/256 code, |x| < 2^16
    logic signed [18:0] v;        // 128 + x + e, 1/256 code
    logic signed [18:0] vp;       // v + 16 gain s_{n+1}
    logic signed [18:0] per;      // one LO period in 1/256 code: 16 gain
    logic [7:0]  e;               // kept truncation error, 1/256 code
    logic [7:0]  code_next;
    logic [1:0]  mod_next;
    logic signed [2:0] b0, b1;    // plain moduli of this edge and the next
    logic        sh;              // s_n: a period moved to the code in use
    logic        sn;              // s_{n+1}
    logic        ret;             // the code in use is a doublet's return
    logic        sp_q;            // split at the last edge
    logic [14:0] lfsr;            // learning dither source
    logic [14:0] lfsr8;           // the LFSR eight steps on
    logic [7:0]  u;               // the dither, 1/256 code, uniform in [0, 1) LSB

    assign sum  = {1'b0, acc} + {1'b0, frac};
    assign sum2 = {1'b0, sum[15:0]} + {1'b0, frac};
    assign rc   = $signed({1'b0, sum[15:0]}) - 17'sd32768;
    assign prod = rc * $signed({1'b0, gain});
    assign x    = 18'(prod >>> 12);                    // floor to 1/256 code
    assign u    = dith ? lfsr[7:0] : 8'd0;
    // the centre: 128 codes, or gain / 32 while split (x = r gain / 16)
    assign v    = (split ? $signed({4'd0, gain, 3'd0}) : 19'sd32768)
                  + 19'(x) + $signed({11'd0, e}) + $signed({11'd0, u});
    assign per  = $signed({3'd0, gain, 4'd0});
    // the LFSR stepped eight times an edge, so that each edge's u is eight new bits
    always_comb begin
        lfsr8 = lfsr;
        for (int i = 0; i < 8; i++) lfsr8 = {lfsr8[13:0], lfsr8[14] ^ lfsr8[13]};
    end
    // nint is 14 or 15, so the plain moduli nint - 14 + carry are 0..2
    assign b0 = $signed({1'b0, 2'(nint - 5'd14)}) + $signed({2'b0, sum[16]});
    assign b1 = $signed({1'b0, 2'(nint - 5'd14)}) + $signed({2'b0, sum2[16]});
    assign sn        = split && !sh && (v + per <= 19'sd65535) && b0 >= 3'sd1 && b1 <= 3'sd1;
    assign vp        = sn ? v + per : v;
    assign code_next = (vp < 0) ? 8'd0 : (vp > 19'sd65535) ? 8'd255 : vp[15:8];
    assign mod_next  = 2'(b0 + $signed({2'b0, sh}) - $signed({2'b0, sn}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= 16'h8000;
            mod  <= 2'd1;
            code <= 8'd128;
            e    <= 8'h80;
            lfsr <= 15'd1;
            sh   <= 1'b0;
            ret  <= 1'b0;
            sp_q <= 1'b0;
        end else begin
            acc  <= sum[15:0];
            mod  <= mod_next;
            code <= code_next;
            e    <= vp[7:0];
            sh   <= sn;
            ret  <= sh;
            sp_q <= split;
            if (dith) lfsr <= lfsr8;
        end
    end

    // split: the doublet's edge (rhalf 1) and its return (0) are the samples
    assign rhalf = sp_q ? sh : acc[15];
    assign rv    = sp_q ? (sh || ret) : 1'b1;

endmodule
