// gain_scale -- the DTC gain word carried to another channel, ref clock domain.
//
// tanktune architecture, "Logic"; second plan review, case 1.  The gain word
// is in LO-period units: word = 16 T_LO / LSB (1/16 DTC code per LO period,
// tanktune accum).  The DTC's LSB does not move with the channel, T_LO does
// (T_LO = 1 / (N f_ref)), so a word learnt at N_base serves channel N as
//     word(N) = word(N_base) * T_LO(N) / T_LO(N_base) = word(N_base) * N_base / N
// rounded, clamped to 4095 (the LMS steps rtrim from there if the channel
// learns; a frozen channel keeps it).  N in 1/65536: {nint, frac}, 21 bits.
// One restoring division of the 33-bit product, 34 cycles after `start`.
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
    logic [32:0] num;              // word * n_base + n_new / 2, shifted out MSB first
    logic [21:0] rem;
    logic [32:0] q;
    logic [5:0]  i;
    logic        busy;
    logic [21:0] rsh;

    assign rsh = {rem[20:0], num[32]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            num <= '0; rem <= '0; q <= '0; i <= '0; busy <= 1'b0; scaled <= 12'd0; done <= 1'b0;
        end else if (start) begin
            num  <= 33'(word * n_base) + 33'(n_new >> 1);
            rem  <= '0; q <= '0; i <= 6'd33; busy <= 1'b1; done <= 1'b0;
        end else if (busy) begin
            if (i != 6'd0) begin
                num <= num << 1;
                if (rsh >= {1'b0, n_new}) begin rem <= rsh - {1'b0, n_new}; q <= {q[31:0], 1'b1}; end
                else                       begin rem <= rsh;                 q <= {q[31:0], 1'b0}; end
                i <= i - 6'd1;
            end else begin
                busy <= 1'b0; done <= 1'b1;
                scaled <= (q > 33'd4095) ? 12'd4095 : q[11:0];
            end
        end
    end
endmodule
