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
// Code:  x = r * gain / 16, with r = acc_{n+1} in [0, 1) and gain in 1/16
// code per LO period (formed as gain / 32 + (r - 1/2) * gain / 16): the
// code's centre, the code of residue 1/2, is gain / 32, so the delay at any
// residue is r T plus the DTC's offset whatever the range trim's LSB, and a
// range trim step in lock (the search, a saturation) leaves fb where it was
// when the word is right.  (With the centre at code 128, the first learn's
// step from trim 7 to 2 at ss moved fb by 128 x 1.36 ps, about 170 ps, and a
// 20 000-cycle lock-time run at 1776 MHz measured lock_us 70 us against 29;
// note logic-first-learn-trim7.)  A step of the word moves the mean delay by
// a 32nd of the step in codes, which the loop takes up as a move of the LO;
// in the first learn lms holds the mean by whole codes added to every code
// (g_off, in the error row below: lms, "The mean delay held").  The ideal gain is 16 T / LSB = 16 * 563 ps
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
// is 15 + 1/24), the code's centre is gain / 32 (x = r gain / 16, above),
// not a fixed 128 with half the spare codes at each end: a doublet then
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
// edges: note logic-split-half-period.)
//
// Timing: mod, code, rhalf and rv are flops on clk's rising edge, no logic
// after them; the co-simulation gives them an explicit output delay.  The
// requirement is the fb-to-mod budget above: mod valid within 1.57 ns of
// fb's edge at ss (3.5 ns, the pscnt's earliest sample after div edge n,
// less the DTC's 1.93 ns at code 255).
//
// Pipeline (issue 8: the one-cycle form, residue sum, 17 x 12 product, sums,
// doublet test and clamp in one fb period, took about 24 ns at ss; note
// flow-accum-setup).  The values at the ports are those of the one-cycle form
// edge by edge.  frac is static, so the residue two updates on (rb) and the
// carries of this edge and the next (ca, cb) are registers, formed one edge
// ahead.  The product for the next edge, r_{n+2} g_{n+1} (in 1/2^20 code,
// with the next dither u at 2^12), is formed in the cycle before it, in
// carry-save form (ms, mc: twelve rows of rm and the dither's reduced by rows
// of 3:2 counters), from the word's next value that lms announces in that
// cycle: the word held (the rows of gain), a tap's step (one more row, +-rm
// 2^g_sh or 2^g_shu, joining at the last level since lms decides it late), a restart or
// limit constant (shifts and adds) or a mean or the trim search's word (a
// second tree of rows, g_altv); since v = gain / 32 + floor((r - 1/2) gain /
// 2^12) + e + u = floor((r gain + u 2^12) / 2^12) + e, the last cycle holds
// only the carry of ms + mc's low 12 bits (carry-selected), one row of
// counters with e (and 16 gain for the doublet test), the sums, the test, the
// clamp and the moduli.
//
// Reset: async active-low; code = 128 (mid-scale, about the
// code of residue 1/2; the first edge's only), mod = 1 (a /15 cycle, valid for either nint),
// e = 1/2, the LFSR at 1, no period moved, the residue at 1/2 (rhalf 1).  No output is
// unknown after reset.  The pipeline's registers have no reset: each fb edge while rst_n is
// low loads the first update's state, so the block needs at least one fb edge in reset before
// its first edge (tt_logic releases tt_fb's reset on the fourth fb edge; the decks that run it
// alone, whose reset lies before the first fb edge, clock it with (fb AND rst_n) OR NOT rst_n).

`timescale 1ns/1ps

module accum (
    input  logic        clk,      // fb, DTC output, rising edge
    input  logic        rst_n,    // asynchronous, active low (the pipeline's registers load on
                                  // the clock's edges while it is low: see "Pipeline")
    input  logic [4:0]  nint,     // integer part of N, 14 or 15
    input  logic [15:0] frac,     // fractional part of N, 1/65536 steps
    input  logic [11:0] gain,     // DTC gain, 1/16 code per LO period
    output logic [1:0]  mod,      // pscnt swallow count for the next reload
    output logic [7:0]  code,     // DTC code for the next divider edge
    output logic        rhalf,    // 1: the residue behind `code` is >= 1/2 (split: a doublet's edge)
    output logic        rv,       // 1: `code`'s edge is a gain sample (split: a doublet's or its return)
    output logic        rlow,     // 1: the residue two updates on (rb) is below 1/8 (lms: a split's trim step waits for it)
    input  logic        dith = 1'b0,  // 1: learning dither on (default off)
    input  logic        split = 1'b0, // 1: period doublets (default off)
    // gain's next value, announced by lms in the cycle before the edge that loads it (lms's
    // outputs of the same names); all 0 (the default): gain holds
    input  logic        g_alt = 1'b0,
    input  logic [11:0] g_altv = 12'd0,
    input  logic        g_cst = 1'b0,
    input  logic [1:0]  g_ck = 2'd0,
    input  logic        g_up = 1'b0,   // a tap acts upward: gain + 2^g_shu (unless g_alt or g_cst)
    input  logic        g_dn = 1'b0,   // a tap acts downward: gain - 2^g_sh (likewise)
    input  logic [3:0]  g_sh = 4'd0,
    input  logic [3:0]  g_shu = 4'd0,  // an upward step's shift: gain + 2^g_shu
    input  logic [7:0]  g_off = 8'd0   // whole codes added to every code (lms: the mean held)
);

    // Registers, as held between fb edge m - 1 and fb edge m (r_k the residue after k updates
    // from reset, c_k the carry of r_k + f, g_k the word lms holds after edge k, u_k the dither
    // of edge k):
    logic [15:0] rb;              // r_{m+2}
    logic        rb15;            // r_{m+1}[15]
    logic        a15;             // r_m[15]: rhalf (the one-cycle form's acc[15])
    logic        ca, cb;          // c_m, c_{m+1}
    logic [29:0] ms, mc;          // r_{m+1} g_{m-1} + u_m 2^12 in carry-save form (sum, carries)
    logic [15:0] r1;              // r_1 = 1/2 + f (mod 1), the first update's residue
    logic [15:0] rm;              // the residue of the product formed in this cycle
    logic [16:0] rs;              // rm + f: the next residue and its carry
    logic [7:0]  un;              // the next edge's dither
    logic [29:0] rst_row;         // the announced step, +-rm 2^g_sh (a negative one as ~x + 1)
    logic [29:0] pc;              // rm x a restart or limit constant
    logic [29:0] ns, nc;          // the next edge's ms, mc
    logic [17:0] vs, vc;          // ms, mc >> 12 with e added: v in carry-save form
    logic [17:0] ws, wc;          // the same with 16 gain added
    logic        kc;              // the carry of ms + mc out of their low 12 bits
    logic signed [18:0] v;        // gain / 32 + x + e (+ u), 1/256 code
    logic signed [18:0] vb;       // v + 16 gain: v with a period moved
    logic signed [18:0] vp;       // v + 16 gain s_{n+1}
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

    // a row of 3:2 counters (full adders): three rows to two, the carries one place up
    function automatic logic [59:0] csa(input logic [29:0] x, input logic [29:0] y,
                                        input logic [29:0] z);
        csa = {x ^ y ^ z, 30'((x & y) | (x & z) | (y & z)) << 1};
    endfunction

    // ---- one edge ahead: the residue two updates on, and the product for the next edge ----
    // (in reset: the first update's residue and the preset word, for edge 0)
    assign r1   = {~frac[15], frac[14:0]};
    assign rm   = rst_n ? rb : r1;
    assign rs   = {1'b0, rm} + {1'b0, frac};
    // the LFSR stepped eight times an edge, so that each edge's u is eight new bits
    always_comb begin
        lfsr8 = lfsr;
        for (int i = 0; i < 8; i++) lfsr8 = {lfsr8[13:0], lfsr8[14] ^ lfsr8[13]};
    end
    assign un   = !dith ? 8'd0 : rst_n ? lfsr8[7:0] : lfsr[7:0];
    // rm x gain + u 2^12: twelve rows of rm and the dither's, reduced by 3:2 counters to two;
    // the step's row (late: lms's decision) joins at the last level.  The announced mean or
    // trim-search word (rare, but its condition comes late too) has a tree of its own, without
    // the step, and the restart constants shifts and adds: the choice is made on the two rows.
    logic [29:0] urow;
    logic [29:0] p [0:12];        // rows of the word in use
    logic [29:0] q [0:12];        // rows of the announced word
    assign urow = {10'd0, un, 12'd0};
    always_comb begin
        for (int i = 0; i < 12; i++) begin
            p[i] = gain[i]   ? (30'(rm) << i) : 30'd0;
            q[i] = g_altv[i] ? (30'(rm) << i) : 30'd0;
        end
        p[12] = urow;
        q[12] = urow;
    end
    assign rst_row = !rst_n ? 30'd0 : g_up ? (30'(rm) << g_shu) : g_dn ? ~(30'(rm) << g_sh) : 30'd0;
    // (g_up and g_dn say only that a tap acts and its direction: where the step would pass an
    // end of the word, g_cst is 1 and the constant's rows are taken instead)
    logic [29:0] l1 [0:8];        // 13 rows -> 9 -> 6 -> 4 -> 3 -> 2, then with the step's row -> 2
    logic [29:0] l2 [0:5];
    logic [29:0] l3 [0:3];
    logic [29:0] l4 [0:2];
    logic [29:0] l5 [0:1];
    logic [29:0] l6 [0:1];
    logic [29:0] k1 [0:8];        // the announced word's tree, 13 rows -> 2
    logic [29:0] k2 [0:5];
    logic [29:0] k3 [0:3];
    logic [29:0] k4 [0:2];
    logic [29:0] k5 [0:1];
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            {l1[2*i], l1[2*i+1]} = csa(p[3*i], p[3*i+1], p[3*i+2]);
            {k1[2*i], k1[2*i+1]} = csa(q[3*i], q[3*i+1], q[3*i+2]);
        end
        l1[8] = p[12];
        k1[8] = q[12];
        for (int i = 0; i < 3; i++) begin
            {l2[2*i], l2[2*i+1]} = csa(l1[3*i], l1[3*i+1], l1[3*i+2]);
            {k2[2*i], k2[2*i+1]} = csa(k1[3*i], k1[3*i+1], k1[3*i+2]);
        end
        for (int i = 0; i < 2; i++) begin
            {l3[2*i], l3[2*i+1]} = csa(l2[3*i], l2[3*i+1], l2[3*i+2]);
            {k3[2*i], k3[2*i+1]} = csa(k2[3*i], k2[3*i+1], k2[3*i+2]);
        end
        {l4[0], l4[1]} = csa(l3[0], l3[1], l3[2]);
        {k4[0], k4[1]} = csa(k3[0], k3[1], k3[2]);
        l4[2] = l3[3];
        k4[2] = k3[3];
        {l5[0], l5[1]} = csa(l4[0], l4[1], l4[2]);
        {k5[0], k5[1]} = csa(k4[0], k4[1], k4[2]);
        {l6[0], l6[1]} = csa(l5[0], l5[1], rst_row);
    end
    // a restart or limit constant: shifts and adds, 3072 = 2^11 + 2^10, 3839 = 2^12 - 2^8 - 1,
    // 4095 = 2^12 - 1 (plus the dither's row)
    always_comb case (g_ck)
        2'd1:    pc = (30'(rm) << 11) + (30'(rm) << 10);
        2'd2:    pc = (30'(rm) << 12) - (30'(rm) << 8) - 30'(rm);
        2'd3:    pc = (30'(rm) << 12) - 30'(rm);
        default: pc = 30'd0;
    endcase
    always_comb
        if (!rst_n)      begin ns = l6[0]; nc = l6[1]; end
        else if (g_alt)  begin ns = k5[0]; nc = k5[1]; end
        else if (g_cst)  begin ns = pc;    nc = urow;  end
        else             begin ns = l6[0]; nc = l6[1] | {29'd0, g_dn}; end

    // ---- the last cycle: error loop, doublet test, clamp ----
    // v = floor((ms + mc) / 2^12) + e, and vb = v + 16 gain, each as one more row of 3:2
    // counters and one carry-propagate sum (kc, the low bits' carry, its carry in)
    assign kc = ({1'b0, ms[11:0]} + {1'b0, mc[11:0]}) >> 12;
    // (g_off, whole codes, rides in e's row above its eight bits: the row's width is unchanged)
    logic [17:0] erow;
    assign erow = {2'd0, g_off, e};
    assign vs = ms[29:12] ^ mc[29:12] ^ erow;
    assign vc = 18'(((ms[29:12] & mc[29:12]) | (ms[29:12] & erow) | (mc[29:12] & erow)) << 1);
    assign ws = vs ^ vc ^ {2'b0, gain, 4'd0};
    assign wc = 18'(((vs & vc) | (vs & {2'b0, gain, 4'd0}) | (vc & {2'b0, gain, 4'd0})) << 1);
    // (mod 2^18, as the rows are mod 2^30: a step down's row is ~x + 1; v and vb are below 2^18)
    // (carry select: the sums with carry in 0 and 1 are formed beside kc's carry chain)
    logic [17:0] vu, vbu, vu0, vu1, vbu0, vbu1;
    assign vu0  = vs + vc;
    assign vu1  = vs + vc + 18'd1;
    assign vbu0 = ws + wc;
    assign vbu1 = ws + wc + 18'd1;
    assign vu   = kc ? vu1 : vu0;
    assign vbu  = kc ? vbu1 : vbu0;
    assign v   = 19'(vu);
    assign vb  = 19'(vbu);
    // nint is 14 or 15, so the plain moduli nint - 14 + carry are 0..2
    assign b0 = $signed({1'b0, 2'(nint - 5'd14)}) + $signed({2'b0, ca});
    assign b1 = $signed({1'b0, 2'(nint - 5'd14)}) + $signed({2'b0, cb});
    assign sn        = split && !sh && (vb <= 19'sd65535) && b0 >= 3'sd1 && b1 <= 3'sd1;
    assign vp        = sn ? vb : v;
    assign code_next = (vp < 0) ? 8'd0 : (vp > 19'sd65535) ? 8'd255 : vp[15:8];
    assign mod_next  = 2'(b0 + $signed({2'b0, sh}) - $signed({2'b0, sn}));

    // The pipeline's registers have no reset: they load on every edge, and while rst_n is low
    // they load the state of the first update (r_2, c_0, c_1, r_1's sign and r_1 g_preset), so
    // they are right from at least one fb edge in reset (tt_logic releases tt_fb's reset on the
    // fourth fb edge; a wrapper with no fb edge in reset gives one, bench/tt_fb_cosim.sv).
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ca   <= frac[15];
            rb15 <= r1[15];
        end else begin
            ca   <= cb;
            rb15 <= rb[15];
        end
        rb <= rs[15:0];
        cb <= rs[16];
        ms <= ns;
        mc <= nc;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a15  <= 1'b1;
            mod  <= 2'd1;
            code <= 8'd128;
            e    <= 8'h80;
            lfsr <= 15'd1;
            sh   <= 1'b0;
            ret  <= 1'b0;
            sp_q <= 1'b0;
        end else begin
            a15  <= rb15;
            mod  <= mod_next;
            code <= code_next;
            e    <= vp[7:0];
            sh   <= sn;
            ret  <= sh;
            sp_q <= split;
            if (dith) lfsr <= lfsr8;
        end
    end

    assign rlow  = (rb[15:13] == 3'd0);

    // split: the doublet's edge (rhalf 1) and its return (0) are the samples
    assign rhalf = sp_q ? sh : a15;
    assign rv    = sp_q ? (sh || ret) : 1'b1;

endmodule
