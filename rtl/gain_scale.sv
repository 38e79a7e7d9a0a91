// gain_scale -- the DTC gain word carried to another channel, ref clock domain.
//
// tanktune architecture, "Logic"; second plan review, case 1.  The gain word
// is in LO-period units: word = 16 T_LO / LSB (1/16 DTC code per LO period,
// tanktune accum).  The DTC's LSB does not move with the channel, T_LO does
// (T_LO = 1 / (N f_ref)), so a word learnt at N_base serves channel N as
//     word(N) = word(N_base) * T_LO(N) / T_LO(N_base) = word(N_base) * N_base / N
// rounded, clamped to 4095 (the LMS steps rtrim from there if the channel
// learns; a frozen channel keeps it).  N in 1/65536: {nint, frac}, 21 bits.
// One restoring division of the 33-bit product, 14 cycles after `start`.
`timescale 1ns/1ps
module gain_scale (
    input  logic        clk,       // ref
    input  logic        rst_n,
    input  logic        start,     // pulse; inputs held until done
    input  logic [11:0] word,      // learnt at n_base
    input  logic [20:0] n_base,
    input  logic [20:0] n_new,
    output logic [11:0] scaled,
    output logic        done       // level until the next start
);
    logic [32:0] p;                // word * n_base + n_new / 2
    logic [12:0] num;              // its low 13 bits, shifted out MSB first
    logic [21:0] rem;
    logic [12:0] q;
    logic [3:0]  i;
    logic        busy;
    logic [21:0] rsh;

    // The quotient is below 2^13 for any two N of 14-16 (word x 1.15 at most),
    // so p >> 13 < n_new: the remainder starts from p's top 20 bits and only
    // 13 quotient bits are formed.  A quotient that would pass 2^13 (an N
    // outside 14-16 from the host) saturates at once.
    assign p   = 33'(word * n_base) + 33'(n_new >> 1);
    assign rsh = {rem[20:0], num[12]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            num <= '0; rem <= '0; q <= '0; i <= '0; busy <= 1'b0; scaled <= 12'd0; done <= 1'b0;
        end else if (start) begin
            if ({1'b0, p[32:13]} >= n_new) begin
                scaled <= 12'd4095; busy <= 1'b0; done <= 1'b1;
            end else begin
                rem <= {2'd0, p[32:13]}; num <= p[12:0]; q <= '0; i <= 4'd13;
                busy <= 1'b1; done <= 1'b0;
            end
        end else if (busy) begin
            if (i != 4'd0) begin
                num <= num << 1;
                if (rsh >= {1'b0, n_new}) begin rem <= rsh - {1'b0, n_new}; q <= {q[11:0], 1'b1}; end
                else                       begin rem <= rsh;                 q <= {q[11:0], 1'b0}; end
                i <= i - 4'd1;
            end else begin
                busy <= 1'b0; done <= 1'b1;
                scaled <= (q > 13'd4095) ? 12'd4095 : q[11:0];
            end
        end
    end
endmodule
