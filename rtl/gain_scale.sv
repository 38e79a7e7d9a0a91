// gain_scale -- the DTC gain word carried to another channel, ref clock domain.
//
// tanktune architecture, "Logic"; second plan review, case 1.  The gain word
// is in LO-period units: word = 16 T_LO / LSB (1/16 DTC code per LO period,
// tanktune accum).  The DTC's LSB does not move with the channel, T_LO does
// (T_LO = 1 / (N f_ref)), so a word learnt at N_base serves channel N as
//     word(N) = word(N_base) * T_LO(N) / T_LO(N_base) = word(N_base) * N_base / N
// rounded, clamped to 4095 (the LMS steps rtrim from there if the channel
// learns; a frozen channel keeps it).  N in 1/65536: {nint, frac}, 21 bits.
// 12 cycles of shift-and-add, then 13 of restoring division: done 27
// cycles after `start` (the sequencer leaves 44).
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
    logic [32:0] p;                // the product, then its low bits shifted out MSB first
    logic [32:0] pf;               // word * n_base + n_new / 2
    logic [21:0] rem;
    logic [12:0] q;
    logic [3:0]  i;
    logic        mul, busy;
    logic [21:0] rsh;
    logic [11:0] w_r;              // the inputs, taken at `start` (so that the paths through the
    logic [20:0] nb_r, nn_r;       //   sequencer's choice of N end here, not in the adders)

    // Multiply: 12 steps of p = 2 p + word[bit] n_base, most significant bit
    // first (no 12 x 21 multiplier across one clock period).  Divide: the
    // quotient is below 2^13 for any two N of 14-16 (word x 1.15 at most), so
    // pf >> 13 < n_new: the remainder starts from pf's top 20 bits and 13
    // restoring steps take pf's low 13 bits.  A quotient that would pass 2^13
    // (an N outside 14-16 from the host) saturates at 4095.
    assign pf  = p + 33'(nn_r >> 1);
    assign rsh = {rem[20:0], p[32]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p <= '0; rem <= '0; q <= '0; i <= '0; mul <= 1'b0; busy <= 1'b0;
            scaled <= 12'd0; done <= 1'b0; w_r <= '0; nb_r <= '0; nn_r <= '0;
        end else if (start) begin
            p <= '0; i <= 4'd12; mul <= 1'b1; busy <= 1'b0; done <= 1'b0;
            w_r <= word; nb_r <= n_base; nn_r <= n_new;
        end else if (mul) begin
            if (i != 4'd0) begin
                p <= (p << 1) + (w_r[i - 4'd1] ? 33'(nb_r) : 33'd0);
                i <= i - 4'd1;
            end else begin
                mul <= 1'b0;
                if ({1'b0, pf[32:13]} >= nn_r) begin
                    scaled <= 12'd4095; done <= 1'b1;
                end else begin
                    rem <= {2'd0, pf[32:13]}; p <= {pf[12:0], 20'd0}; q <= '0;
                    i <= 4'd13; busy <= 1'b1;
                end
            end
        end else if (busy) begin
            if (i != 4'd0) begin
                p <= p << 1;
                if (rsh >= {1'b0, nn_r}) begin rem <= rsh - {1'b0, nn_r}; q <= {q[11:0], 1'b1}; end
                else                       begin rem <= rsh;                 q <= {q[11:0], 1'b0}; end
                i <= i - 4'd1;
            end else begin
                busy <= 1'b0; done <= 1'b1;
                scaled <= (q > 13'd4095) ? 12'd4095 : q[11:0];
            end
        end
    end
endmodule
