// lockdet -- lock detection, ref clock domain.
//
// tanktune architecture, "Logic"; design review DR-4 and DR-11.  A window of
// 64 ref cycles passes when
//   - its fb-edge count is within 64 +- 1 (count condition),
//   - every cycle's ref-fb error was within 1 ns (`pe_ok`, one bit a ref
//     cycle from a window comparator; tied high where none exists, see
//     tanktune logic, "What is built"), and
//   - the sign flop gave both signs in the window (a loop held off by a
//     railed vctrl keeps one sign though its count may pass [DR-11]).
// Lock rises after four passing windows in a row; it falls when a later
// window fails, at once in the ref cycle whose error passes 1 ns (a phase
// excursion or slip is seen within a few cycles, not at the window's end),
// or when the running difference of ref and fb edges since lock reaches +-2
// (a cycle slip), checked every ref cycle [DR-4].
`timescale 1ns/1ps
module lockdet (
    input  logic       clk,      // ref
    input  logic       rst_n,
    input  logic       en,       // 0: cleared and idle
    input  logic [7:0] fbcnt,    // fb-edge count, synchronised, binary
    input  logic       sgn,      // sign flop, synchronised
    input  logic       pe_ok,    // this cycle's |ref - fb| < 1 ns
    output logic       lock
);
    logic [5:0] t;               // cycle in the window
    logic [7:0] c0;              // fbcnt at the window's start
    logic [7:0] rcnt;            // ref cycles since lock, mod 256
    logic [7:0] base;            // fbcnt - rcnt at lock
    logic [2:0] good;            // passing windows in a row
    logic       seen1, seen0, pe_all;
    logic signed [7:0] dev, slip;

    assign dev  = $signed(fbcnt - c0 - 8'd64);
    assign slip = $signed(fbcnt - rcnt - base);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= '0; c0 <= '0; rcnt <= '0; base <= '0; good <= '0;
            seen1 <= 1'b0; seen0 <= 1'b0; pe_all <= 1'b1; lock <= 1'b0;
        end else if (!en) begin
            t <= '0; c0 <= fbcnt; good <= '0; lock <= 1'b0;
            seen1 <= 1'b0; seen0 <= 1'b0; pe_all <= 1'b1;
        end else begin
            t     <= t + 6'd1;
            rcnt  <= rcnt + 8'd1;
            seen1 <= seen1 | sgn;
            seen0 <= seen0 | !sgn;
            pe_all <= pe_all & pe_ok;
            if (t == 6'd63) begin
                c0 <= fbcnt; seen1 <= 1'b0; seen0 <= 1'b0; pe_all <= 1'b1;
                if ((dev >= -8'sd1) && (dev <= 8'sd1) && seen1 && seen0 && pe_all) begin
                    if (good != 3'd4) good <= good + 3'd1;
                    if (good == 3'd3 && !lock) begin
                        lock <= 1'b1;
                        base <= fbcnt - rcnt;          // both counts advance each cycle
                    end
                end else begin
                    good <= '0; lock <= 1'b0;
                end
            end
            if (lock && (!pe_ok || slip >= 8'sd2 || slip <= -8'sd2)) begin
                lock <= 1'b0; good <= '0;
            end
        end
    end
endmodule
