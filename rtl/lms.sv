// lms -- sign-sign LMS of the DTC: offset tap and gain tap, fb clock domain.
//
// tanktune architecture, "Logic"; design review DR-2 (offset tap first),
// DR-3 (residue paired with its own edge), DR-6 (step <= 0.05 %).
//
// Inputs per fb cycle: `sgn`, the sign flop's output for fb edge n (1: ref's
// edge came before fb's, fb late), and `rh`, sign(r - 1/2) of the residue
// whose code delayed that same edge n (tt_fb pairs them).
//
// Offset tap: sums +1/-1 of sgn over windows of 16 cycles; a sum beyond
// +-2 steps `trim` by one against it (trim + 1 makes the flop read 1 less
// often), so the flop's threshold reaches the loop's static phase error
// (pump mismatch, SAFF skew) within 16 windows from any trim and then
// follows it (temperature) one trim step (about 1 ps) at a time.  After four
// reversals of the step direction, or settled windows, the offset is taken
// as converged (`off_done`) and the gain tap starts (at once when the offset
// tap is disabled); the offset tap goes on tracking [DR-2].  With
// no dither on the phase error (an integer channel, no noise) the trim then
// toggles between the two steps around that error every 16 cycles and the
// flop gives both signs in every 64-cycle window of the lock detector; with
// the error outside the trim range the trim sits at its end and the flop
// gives one sign, so "both signs" still means "static error within the
// trim range" [DR-11].  The gain tap sees the toggling as noise: it comes
// at 1/32 of the reference rate, uncorrelated with sign(r - 1/2) on a
// fraction the gain tap learns on (0.05 or more from an integer).
//
// Gain tap: sums sgn XNOR rh as +1/-1 over the 2^(4+win) window, taking the
// first K = 1/4 window samples with rh = 1 and the first K with rh = 0 (no
// decision unless both halves fill), so the sum is the difference of the
// sign's means over the two halves and holds at zero when the flop gives
// one sign (a static error beyond the trim's reach gives no gradient, and
// the word holds instead of walking on the halves' imbalance).  A DTC gain
// too small leaves the edges of large residue (rh = 1) early, so the flop
// reads 0 there: a negative sum raises the word, a positive one lowers it.  The step is 2^step LSB (one LSB is 1/3850 of the nominal gain,
// 0.026 %: the DR-6 rule holds in the steady state, where the direction
// alternates); after three windows in a row the same way it doubles at each
// further window, up to 256 x, and it halves at each reversal (gear shift:
// a walk that overshoots closes in as a binary search).  So a word far off
// (a first calibration from a host preset, a DTC range short of an LO
// period) walks to its value or to saturation in 10-15 windows for any
// distance up to full scale, and settles with the base step.
// The tap holds while `freeze` is 1 (fraction within 0.05 of an integer,
// second plan review case 1): a frozen tap never raises cal_fail.
//
// Running mean: at each window's end where the tap acts, w_avg (1/16 LSB)
// moves a quarter of the way to the word, a mean over about the last four
// windows (a walk's early windows weigh e^-1 per four windows).  When the
// tap stops (gain_en falling: the sequencer leaving LMS for PRESET, where
// the word is captured and carried to the next channel) the word becomes
// that mean, rounded, so the word carried on is not one sample of the
// sign-sign walk's wander (up to +-12 LSB about its mean at ff in
// calibration; doc/notes/logic-channel-dither.md).  It is set with the word
// at reset and at each rtrim step.  A frozen or failed tap keeps its word.
//
// Saturation: a step that would pass 4095 raises `rtrim` by one (DTC LSB
// larger by about 1/13, tanktune dtc) and restarts the word at 3839 (4095 -
// 1/16 of full scale, just above where the same gain sits at the new trim);
// one below 0 lowers rtrim and restarts at 3072.  The gear keeps its step
// across a restart: each step's direction comes from a fresh window, so a
// restart that lands near the gain closes in by halving, and a range still
// short saturates again within a few windows.  With rtrim already at its
// end (7 upward, 0 downward) the word holds at its limit and `cal_fail` is
// raised (both saturated); it stays until reset.
`timescale 1ns/1ps

module lms (
    input  logic        clk,         // fb, rising edge
    input  logic        rst_n,       // asynchronous, active low: loads the presets
    input  logic        sgn,         // sign of fb edge n (1: fb late)
    input  logic        rh,          // sign(r - 1/2) of the residue of edge n
    input  logic        off_en,      // offset tap enable
    input  logic        gain_en,     // gain tap enable (acts after off_done)
    input  logic        freeze,      // 1: gain tap held (near-integer channel)
    input  logic [2:0]  win,         // window 2^(4+win) fb cycles
    input  logic [1:0]  step,        // gain step 2^step word LSBs
    input  logic [11:0] gain_preset, // word at reset, 1/16 code per LO period
    input  logic [3:0]  trim_preset,
    input  logic [2:0]  rtrim_preset,
    output logic [11:0] gain,        // gain word to accum
    output logic [3:0]  trim,        // sign flop offset trim
    output logic [2:0]  rtrim,       // DTC range trim
    output logic        off_done,    // offset tap converged
    output logic        cal_fail     // word and rtrim both saturated
);

    logic [10:0] cnt;                // cycle count in the window
    logic signed [11:0] s_gain;      // sum of +-1 (sgn xnor rh), K samples of each rh
    logic [9:0]  k1, k0;             // samples taken with rh = 1 / rh = 0 in the window
    logic [9:0]  kq;                 // K, a quarter of the window
    logic [2:0]  rev;                // reversals of the offset step
    logic        last_up;            // direction of the last offset step
    logic        last_valid;
    logic        wend;
    logic [12:0] up_w, dn_w;         // word after a step up / down (13 bits)
    logic [11:0] stepv;
    logic [3:0]  acc_sh;             // step shift of the gain tap's run, 0..8
    logic [1:0]  run;                // windows in a row the same way, saturating at 3
    logic        g_last_up;          // direction of the last gain step
    logic [15:0] w_avg;              // the word's running mean, 1/16 LSB (12.4)
    logic signed [17:0] w_d;         // word - mean, 1/16 LSB
    logic        gain_en_q;          // gain_en at the last edge
    logic        tap_on;             // the gain tap acts at this window's end
    logic [3:0]  tcnt;               // tracking window, 16 cycles
    logic signed [5:0] s_trk;        // sum of +-1 sgn over the tracking window

    assign wend  = (cnt == 11'((1 << (4 + win)) - 1));
    assign kq    = 10'((1 << (4 + win)) >> 2);
    assign stepv = 12'(1) << (4'(step) + acc_sh);
    assign up_w  = {1'b0, gain} + {1'b0, stepv};
    assign dn_w  = {1'b0, gain} - {1'b0, stepv};
    assign tap_on = gain_en && (off_done || !off_en) && !freeze && !cal_fail;
    assign w_d    = $signed({2'b0, gain, 4'b0}) - $signed({2'b0, w_avg});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt        <= '0;
            s_gain     <= '0;
            k1         <= '0;
            k0         <= '0;
            rev        <= '0;
            last_up    <= 1'b0;
            last_valid <= 1'b0;
            off_done   <= 1'b0;
            cal_fail   <= 1'b0;
            gain       <= gain_preset;
            trim       <= trim_preset;
            rtrim      <= rtrim_preset;
            acc_sh     <= '0;
            run        <= '0;
            g_last_up  <= 1'b0;
            w_avg      <= {gain_preset, 4'b0};
            gain_en_q  <= 1'b0;
            tcnt       <= '0;
            s_trk      <= '0;
        end else begin
            cnt <= wend ? '0 : cnt + 11'd1;
            gain_en_q <= gain_en;
            // offset tap: 16-cycle windows, from the start
            tcnt <= tcnt + 4'd1;
            if (tcnt == 4'd15) begin
                s_trk <= '0;
                if (off_en) begin
                    if (s_trk > 6'sd2 && trim != 4'd15) begin
                        trim <= trim + 4'd1;
                        if (!off_done && last_valid && !last_up) rev <= rev + 3'd1;
                        last_up <= 1'b1; last_valid <= 1'b1;
                    end else if (s_trk < -6'sd2 && trim != 4'd0) begin
                        trim <= trim - 4'd1;
                        if (!off_done && last_valid && last_up) rev <= rev + 3'd1;
                        last_up <= 1'b0; last_valid <= 1'b1;
                    end else if (!off_done) begin
                        // a balanced window, or one against a trim at its end,
                        // counts as settled: the gain tap must not wait on a
                        // trim that cannot move further
                        rev <= rev + 3'd1;
                    end
                    if (rev >= 3'd4) off_done <= 1'b1;
                end
            end else s_trk <= s_trk + (sgn ? 6'sd1 : -6'sd1);
            if (gain_en_q && !gain_en) begin
                // the tap stopped (the sequencer leaving LMS): the word carried on is its
                // running mean over the last windows, not one sample of the walk
                if (!freeze && !cal_fail) gain <= 12'((w_avg + 16'd8) >> 4);
            end else if (wend) begin
                s_gain <= '0; k1 <= '0; k0 <= '0;
                // running mean, a time constant of four windows
                if (tap_on) w_avg <= 16'($signed({2'b0, w_avg}) + (w_d >>> 2));
                // gain tap
                if (tap_on && s_gain != 0 && k1 == kq && k0 == kq) begin
                    // gear shift: the step doubles at each window after three the same
                    // way and halves at each reversal
                    if (g_last_up == (s_gain < 0) && run != 2'd0) begin
                        if (run == 2'd3) begin if (acc_sh != 4'd8) acc_sh <= acc_sh + 4'd1; end
                        else run <= run + 2'd1;
                    end else begin
                        run <= 2'd1;
                        if (acc_sh != 4'd0) acc_sh <= acc_sh - 4'd1;
                    end
                    g_last_up <= (s_gain < 0);
                    if (s_gain < 0) begin           // gain too small
                        if (up_w > 13'd4095) begin
                            if (rtrim != 3'd7) begin rtrim <= rtrim + 3'd1; gain <= 12'd3839; w_avg <= {12'd3839, 4'b0}; end
                            else begin gain <= 12'd4095; cal_fail <= 1'b1; end
                        end else gain <= up_w[11:0];
                    end else begin                  // gain too large
                        if (dn_w[12]) begin
                            if (rtrim != 3'd0) begin rtrim <= rtrim - 3'd1; gain <= 12'd3072; w_avg <= {12'd3072, 4'b0}; end
                            else begin gain <= 12'd0; cal_fail <= 1'b1; end
                        end else gain <= dn_w[11:0];
                    end
                end
            end else begin
                // the first K samples of each residue half only: the sum is then
                // sum(sgn | rh = 1) - sum(sgn | rh = 0) over equal counts, free of the
                // sign's mean (an offset the trim cannot reach) times the halves'
                // imbalance (a fraction that puts 40 % of residues above 1/2)
                if (rh && k1 != kq) begin
                    k1 <= k1 + 10'd1; s_gain <= s_gain + (sgn ? 12'sd1 : -12'sd1);
                end else if (!rh && k0 != kq) begin
                    k0 <= k0 + 10'd1; s_gain <= s_gain + (sgn ? -12'sd1 : 12'sd1);
                end
            end
        end
    end

endmodule
