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
//
// Code:  code = 128 + (r - 1/2) * gain / 8, rounded, clamped to 0..255, with
// r = acc_{n+1} in [0, 1).  gain is in 1/8 code per LO period: the ideal gain
// is 8 T / LSB = 8 * 563 ps / 2.34 ps ~ 1922 at 1776 MHz (1855-1950 over
// 1750-1840 MHz).  The 16-to-8-bit truncation is a plain rounding here: its
// first-order noise shaping and the LMS on gain come in the next issue
// (architecture, "Logic"; DR-6).
//
// Timing: mod and code are flops on clk's rising edge, no logic after them;
// the co-simulation gives them an explicit output delay (< 2 ns required).
// Reset: async active-low; acc = 1/2, code = 128 (mid-scale: the code of
// residue 1/2 at any gain, so the first fb edge after reset already lies on
// the cancelled grid), mod = 1 (a /15 cycle, valid for either nint).  No
// output is unknown after reset.

`timescale 1ns/1ps

module accum (
    input  logic        clk,      // fb, DTC output, rising edge
    input  logic        rst_n,    // asynchronous, active low
    input  logic [4:0]  nint,     // integer part of N, 14 or 15
    input  logic [15:0] frac,     // fractional part of N, 1/65536 steps
    input  logic [11:0] gain,     // DTC gain, 1/8 code per LO period
    output logic [1:0]  mod,      // pscnt swallow count for the next reload
    output logic [7:0]  code      // DTC code for the next divider edge
);

    logic [15:0] acc;             // residue r = acc / 2^16
    logic [16:0] sum;             // {carry, new residue}
    logic signed [16:0] rc;       // r - 1/2, in 1/2^16 units, -32768..32767
    logic signed [29:0] prod;     // (r - 1/2) * gain, 1/2^16 x 1/8 code units
    logic signed [10:0] dc;       // rounded code offset, |dc| <= 256
    logic signed [11:0] cv;       // 128 + dc before the clamp
    logic [7:0]  code_next;
    logic [1:0]  mod_next;

    assign sum  = {1'b0, acc} + {1'b0, frac};
    assign rc   = $signed({1'b0, sum[15:0]}) - 17'sd32768;
    assign prod = rc * $signed({1'b0, gain});
    // divide by 2^16 (residue) and by 8 (gain units): shift by 19, rounding
    // half up; plain rounding, no noise shaping yet (see header)
    assign dc   = 11'((prod + 30'sd262144) >>> 19);
    assign cv   = 12'sd128 + 12'(dc);
    assign code_next = (cv < 0) ? 8'd0 : (cv > 255) ? 8'd255 : cv[7:0];
    // nint is 14 or 15, so nint - 14 + carry is 0..2
    assign mod_next  = 2'(nint - 5'd14 + {4'd0, sum[16]});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= 16'h8000;
            mod  <= 2'd1;
            code <= 8'd128;
        end else begin
            acc  <= sum[15:0];
            mod  <= mod_next;
            code <= code_next;
        end
    end

endmodule
