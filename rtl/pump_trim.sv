// pump_trim -- the pump code from the chosen band's measured gain, ref clock domain.
//
// tanktune architecture, "Logic"; design review DR-5, DR-14.  The loop's
// crossover is wc ~ kpd Icp R1 K_VCO / (2 N), and band_search's gdev is
// proportional to K_VCO / N (counts of 512 cycles over a 0.96 V step of the
// preset), so holding Icp * gdev at the design's value holds the crossover
// against the band's gain, the channel's N and the corner's oscillator:
//     Icp(code) = Icp8 (1 + (code - 8) / 16)            (tanktune cp)
//     Icp(code) * gdev = Icp8 * dn / 16
//     code = round(dn / gdev) - 8,  clamped to 0..15
// dn is the design's gdev at pump code 8, in 1/16 count (regs; reset 142:
// 8.875 counts, K_VCO 64.9 MHz/V at N = 15).  142 centres the bandwidth
// over every usable band, 0.42-1.38 V and 1750-1840 MHz at tt, ss and ff,
// the gain spanning 1.5:1 within a band: 1.31-2.64 MHz, 9-14 % inside both
// ends of 1.2-3.0 (model/loop.py on the model bench's blocks, every band
// ramped, the detector's gain measured into the drawn filter; the note
// model-bw-low).  The detector gain and Icp R1 over corners are
// the pump's own (DR-5, DR-14 in the cp leaf); this trim covers K_VCO / N.
// A gain of 0 or less (no oscillator step) gives code 15, the slowest
// error a designer can see in status, never a division by zero.
// One restoring division of 9 bits, 10 cycles after `start`.
`timescale 1ns/1ps
module pump_trim (
    input  logic       clk,      // ref
    input  logic       rst_n,
    input  logic       start,    // pulse, gdev valid
    input  logic signed [7:0] gdev,
    input  logic [7:0] dn,       // design gdev at code 8, 1/16 count
    output logic [3:0] icp,
    output logic       done      // level until the next start
);
    logic [8:0] num, rem, q;
    logic [3:0] i;
    logic [6:0] d;               // gdev, 1..127
    logic       busy;
    logic [8:0] rsh;

    assign rsh = {rem[7:0], num[8]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            num <= '0; rem <= '0; q <= '0; i <= '0; d <= '0; busy <= 1'b0;
            icp <= 4'd8; done <= 1'b0;
        end else if (start) begin
            done <= 1'b0;
            if (gdev <= 0) begin icp <= 4'd15; done <= 1'b1; busy <= 1'b0; end
            else begin
                d <= gdev[6:0];
                num <= {1'b0, dn} + {3'd0, gdev[6:1]};    // dn + gdev / 2: rounds
                rem <= '0; q <= '0; i <= 4'd9; busy <= 1'b1;
            end
        end else if (busy) begin
            if (i != 4'd0) begin
                num <= num << 1;
                if (rsh >= {2'd0, d}) begin rem <= rsh - {2'd0, d}; q <= {q[7:0], 1'b1}; end
                else                  begin rem <= rsh;             q <= {q[7:0], 1'b0}; end
                i <= i - 4'd1;
            end else begin
                busy <= 1'b0; done <= 1'b1;
                icp  <= (q <= 9'd8) ? 4'd0 : (q >= 9'd23) ? 4'd15 : 4'(q - 9'd8);
            end
        end
    end
endmodule
