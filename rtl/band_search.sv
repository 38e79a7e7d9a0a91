// band_search -- oscillator band and its gain, by counting fb edges, ref clock domain.
//
// tanktune architecture, "Logic"; design review DR-1, DR-14; second plan
// review, case 2.  With the filter preset (pump off), fb runs at
// f_osc / (2 N); in a window of W ref cycles it gives W fb edges when the
// band puts the oscillator on the channel.  dev = (fb edges - W) mod 256,
// read as a signed byte (deviations here stay within +-70 counts in 512).
//
// Band code 0 is the highest frequency (tanktune datasheet, pins).
// 1. Four successive-approximation decisions on band bits 3..0, the first
//    three over windows of W3, W2, W1 = 128, 128, 256 ref cycles, the last
//    over 512 [DR-1, DR-22]: the trial code keeps its bit when dev >= 0 (fb
//    too fast or exact: a larger code, a lower frequency; a tie goes to the
//    larger code) and clears it when dev < 0.  This leaves the code c with
//    fb fast or exact and c + 1 slow: the target lies between the two bands.
//    A window of W reads floor or ceil of the true count, so a decision errs
//    only when its trial band is slow by less than one count of W (1/W of the
//    frequency: 28 MHz at the oscillator for W = 128, 14 MHz for 256, against
//    band steps of 18-34 MHz), and then it keeps the bit: the pair ends one
//    band too slow (two where a step is under 28 MHz), which step 2's pair
//    steps repair.  A decision that reads dev = 0 (the trial band within one
//    count of the target, the only reading that can mislead it) ends the
//    SAR there: the trial band goes to step 2's 512-cycle pair measurement at
//    once, which also saves the decisions left (the lock-time sweep over the
//    model bench's 15 between-bands channels x 4 phases at tt: pair steps 12
//    -> 5, the worst 41.5 us with two steps -> 38.1 us, mean 34.4 -> 32.8 us).
//    (Windows
//    of 64, 64, 128 were tried: the 56 MHz of a 64-cycle count left the pair
//    two bands off at a quarter of the channels and start phases, and the
//    pair steps cost more than the shorter windows saved; note
//    logic-search-windows.)
// 2. The neighbour of the last trial on the other side of the target (c + 1
//    when the trial was c, c when the trial was c + 1) is measured over 512
//    cycles.  A 256-cycle count is +-1 (14 MHz at the oscillator) against a
//    band step of 18-22 MHz, so an early decision on a band within a count
//    of the target can leave the pair one band off (seen: 1776 MHz, trial
//    band 8 13 MHz slow read dev 0 and kept); when both of the pair read
//    slow (or both fast) over 512, the pair steps one band towards the
//    target and the new code is measured, at most twice.  Then the nearer
//    of c and c + 1 (smaller |dev|) is chosen; equal |dev| goes to c + 1,
//    the larger code (the stated tie rule).  The pair is the two bands
//    around the target, whatever bit 0 of c is.  Past either end (c = 15
//    with fb still fast) the end band is kept.
// 3. Gain of the chosen band [DR-14]: counts over 512 cycles with the
//    filter preset to the low level (pre_lvl 1, 0.42 V), then the high one
//    (pre_lvl 2, 1.38 V); gdev = dev(high) - dev(low), the band's frequency
//    step over the 0.96 V span in counts of 512 cycles:
//        gdev = 512 * 0.96 V * K_VCO / (2 N f_ref)   (8.5 at 62 MHz/V, N 15)
//    which is proportional to K_VCO / N, the factor of the loop gain that
//    the pump current must cancel (pump_trim).  One count is 12 % of it.
//    Each of the two windows starts on a slip of the synchronised count (a
//    ref cycle whose increment is 0 or 2: an fb edge crossing the ref
//    sampling instant), so both start at the same fb phase, and a window
//    started on a slow slip (increment 0) counts one edge more than one
//    started on a fast slip; with that edge removed each reads floor(512 x)
//    exactly and gdev lies within one count of its true figure (two counts
//    with windows at random phases: pending band-gain-count-phase).  The
//    wait is at most ALIGN_MAX cycles (about 512 / |dev| on average, 75 a
//    window over the lock-time sweep); a window with no slip by then
//    (|dev| < 2) starts at once, at a random phase.
// With `ovr` set, step 1 and 2 are skipped: the band is ovr_band, and only
// the gain is measured.  Each window starts SETTLE cycles after the band
// changes (oscillator settled, Gray count's synchroniser filled), or
// SETTLE_LVL after the preset level changes (the filter's 13 pF slewed by
// the preset switch).  Total W3 + W2 + W1 + 4 * 512 + 5 * SETTLE + 2 * SETTLE_LVL
// ref cycles (2848, 23.7 us), plus 544 for each pair step (at most MAX_WALK)
// and the two level windows' waits for a slip (up to ALIGN_MAX each).
`timescale 1ns/1ps
module band_search #(parameter int SETTLE = 32, parameter int SETTLE_LVL = 64,
                     parameter int W3 = 128, parameter int W2 = 128, parameter int W1 = 256,
                     parameter int MAX_WALK = 2, parameter int ALIGN_MAX = 256) (
    input  logic       clk,      // ref
    input  logic       rst_n,
    input  logic       start,    // pulse: begin a search
    input  logic       ovr,      // 1: band from ovr_band, gain only
    input  logic [3:0] ovr_band,
    input  logic [7:0] fbcnt,    // fb-edge count, synchronised, binary
    output logic [3:0] band,
    output logic [1:0] pre_lvl,  // preset level: 0 vmid, 1 low, 2 high
    output logic signed [7:0] gdev,    // band's gain in counts (step 3)
    output logic signed [7:0] dev_c,   // |dev| compared in step 2: code c
    output logic signed [7:0] dev_c1,  //   and code c + 1
    output logic       busy,
    output logic       done      // level: band and gdev valid
);
    typedef enum logic [2:0] {IDLE, SETL, ALGN, WIN, FIN} st_t;
    st_t st;
    logic [2:0]  ph;             // 0-2 bits 3..1, 3 bit 0, 4 neighbour, 5 low level, 6 high level
    logic [9:0]  t, wlen, slen;
    logic [7:0]  ce;             // fbcnt at the window's start plus its length W: the count that
                                 // reads dev = 0 at its end
    logic signed [7:0] dev, dev_lo, dc_now, dc1_now;
    logic [3:0]  c;              // lower code of the pair
    logic        meas_c;         // in phase 4 the code measured is c (else c + 1)
    logic [1:0]  walk;           // pair steps taken in phase 4 (at most MAX_WALK)
    logic [7:0]  abs_c, abs_c1;
    logic [7:0]  fbprev, inc;    // last cycle's count; this cycle's increment (1 without a slip)
    logic        slow;           // the window started on a slow slip (increment 0)
    logic signed [7:0] devf;     // dev with the start's slip kind removed: floor(W x) on a slip

    assign inc  = fbcnt - fbprev;
    assign devf = dev - {7'd0, slow};

    assign dev     = $signed(fbcnt - ce);   // fb edges - W, mod 256 (ce = start count + W, formed at the start)
    assign dc_now  = meas_c ? dev : dev_c;
    assign dc1_now = meas_c ? dev_c1 : dev;
    assign abs_c   = dc_now[7]  ? 8'(-dc_now)  : 8'(dc_now);
    assign abs_c1  = dc1_now[7] ? 8'(-dc1_now) : 8'(dc1_now);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; band <= 4'd8; pre_lvl <= 2'd0; ph <= '0; t <= '0; wlen <= '0;
            slen <= '0; ce <= '0; dev_lo <= '0; dev_c <= '0; dev_c1 <= '0; gdev <= '0;
            c <= '0; meas_c <= 1'b0; walk <= '0; busy <= 1'b0; done <= 1'b0;
            fbprev <= '0; slow <= 1'b0;
        end else if (start || busy) begin    // idle once done: the clock is gated then
            t <= t + 10'd1;
            fbprev <= fbcnt;
            if (start) begin                       // from any state: a new search
                st <= SETL; t <= '0; busy <= 1'b1; done <= 1'b0;
                if (ovr) begin
                    band <= ovr_band; ph <= 3'd5; pre_lvl <= 2'd1;
                    wlen <= 10'd511; slen <= 10'(SETTLE_LVL);
                end else begin
                    band <= 4'b1000; ph <= 3'd0; pre_lvl <= 2'd0; walk <= '0;
                    wlen <= 10'(W3 - 1); slen <= 10'(SETTLE);
                end
            end else case (st)
            IDLE: ;
            SETL: if (t == slen) begin
                    ce <= fbcnt + 8'(wlen + 10'd1); t <= '0; slow <= 1'b0;
                    if (ph >= 3'd5) st <= ALGN; else st <= WIN;
                  end
            // a level window starts on the cycle of a slip of the count (an fb edge crossing
            // the ref sampling instant: the same fb phase for both windows), or after
            // ALIGN_MAX cycles without one (|x| < 1 / ALIGN_MAX: a phase at random)
            ALGN: if (inc != 8'd1 || t == 10'(ALIGN_MAX)) begin
                    ce <= fbcnt + 8'(wlen + 10'd1); t <= '0; st <= WIN; slow <= (inc == 8'd0);
                  end
            WIN:  if (t == wlen) begin
                    t <= '0; st <= SETL; slen <= 10'(SETTLE);
                    case (ph)
                    3'd0, 3'd1, 3'd2: begin
                        if (dev == 8'sd0) begin
                            // the trial band within one count of the target (1/W of the
                            // frequency): the SAR's last bits could only err here, so the
                            // pair is measured around this band at once, over 512
                            wlen <= 10'd511; ph <= 3'd3;
                        end else begin
                            if (dev < 0) band[3 - ph] <= 1'b0;
                            band[2 - ph] <= 1'b1;
                            wlen <= (ph == 3'd0) ? 10'(W2 - 1) : (ph == 3'd1) ? 10'(W1 - 1) : 10'd511;
                            ph <= ph + 3'd1;
                        end
                    end
                    3'd3: begin                     // bit 0 decided: the pair around the target
                        ph <= 3'd4;
                        if (dev >= 0) begin         // c is the trial
                            c <= band; dev_c <= dev; meas_c <= 1'b0;
                            if (band == 4'd15) begin    // past the lowest band: keep it
                                dev_c1 <= dev; ph <= 3'd5; pre_lvl <= 2'd1; slen <= 10'(SETTLE_LVL);
                            end else band <= band + 4'd1;
                        end else begin              // c + 1 is the trial
                            c <= band - 4'd1; dev_c1 <= dev; meas_c <= 1'b1;
                            band <= band - 4'd1;
                        end
                    end
                    3'd4: begin
                        dev_c <= dc_now; dev_c1 <= dc1_now;
                        if (walk != 2'(MAX_WALK) && dc_now < 0 && c != 4'd0) begin
                            // c slow too: an early decision went one band low; step down
                            c <= c - 4'd1; band <= c - 4'd1; meas_c <= 1'b1; walk <= walk + 2'd1;
                            dev_c1 <= dc_now;
                        end else if (walk != 2'(MAX_WALK) && dc1_now >= 0 && c != 4'd14) begin
                            // c + 1 fast too: step up
                            c <= c + 4'd1; band <= c + 4'd2; meas_c <= 1'b0; walk <= walk + 2'd1;
                            dev_c <= dc1_now;
                        end else begin              // the nearer; equal |dev|: c + 1
                            band <= (abs_c < abs_c1) ? c : c + 4'd1;
                            ph <= 3'd5; pre_lvl <= 2'd1; slen <= 10'(SETTLE_LVL);
                        end
                    end
                    3'd5: begin
                        dev_lo <= devf; ph <= 3'd6; pre_lvl <= 2'd2; slen <= 10'(SETTLE_LVL);
                    end
                    default: begin                  // 6: high level, done
                        gdev <= devf - dev_lo; pre_lvl <= 2'd0; st <= FIN;
                    end
                    endcase
                  end
            FIN:  begin busy <= 1'b0; done <= 1'b1; end
            default: st <= IDLE;
            endcase
        end
    end
endmodule
