// band_search -- oscillator band by counting fb edges, ref clock domain.
//
// tanktune architecture, "Logic"; design review DR-1; second plan review,
// case 2.  With the filter preset to vmid, fb runs at f_osc / (2 N); in a
// window of W ref cycles it gives W fb edges when the band puts the
// oscillator on the channel.  dev = (fb edges - W) mod 256, read as a signed
// byte (the search's deviations stay within +-70 counts in 512 cycles).
//
// Band code 0 is the highest frequency (tanktune datasheet, pins).  Search:
// three successive-approximation decisions on band bits 3..1 over windows of
// 256 ref cycles: the trial code keeps its bit when dev >= 0 (fb too fast or
// exact: a larger code, a lower frequency; the tie goes to the higher code),
// and clears it when dev < 0.  Then both codes of the remaining pair {b, b+1}
// are measured over 512 cycles and the nearer (smaller |dev|) is chosen; a
// tie goes to the higher code.  Each window starts SETTLE cycles after the
// band changes (the oscillator settles and the Gray count's synchroniser
// fills).  Total 3 * 256 + 2 * 512 + 5 * SETTLE ref cycles (1952, 16.3 us).
`timescale 1ns/1ps
module band_search #(parameter int SETTLE = 32) (
    input  logic       clk,      // ref
    input  logic       rst_n,
    input  logic       start,    // pulse: begin a search
    input  logic [7:0] fbcnt,    // fb-edge count, synchronised, binary
    output logic [3:0] band,
    output logic       busy,
    output logic       done      // level: the band is chosen
);
    typedef enum logic [2:0] {IDLE, SET, MEAS, PAIR0, PAIR1, FIN} st_t;
    st_t st;
    logic [1:0]  bit_i;          // 3, 2, 1: the bit being decided
    logic [9:0]  t;              // cycle count in the state
    logic [7:0]  c0;             // fbcnt at the window's start
    logic signed [7:0] dev, dev_a;
    logic [9:0]  wlen;
    logic [7:0]  abs_a, abs_b;

    assign dev   = $signed(fbcnt - c0);   // W is 256 or 512: 0 mod 256
    assign abs_a = dev_a[7] ? 8'(-dev_a) : 8'(dev_a);
    assign abs_b = dev[7]   ? 8'(-dev)   : 8'(dev);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; band <= 4'd8; bit_i <= 2'd3; t <= '0; c0 <= '0;
            dev_a <= '0; wlen <= '0; busy <= 1'b0; done <= 1'b0;
        end else begin
            t <= t + 10'd1;
            case (st)
            IDLE: if (start) begin
                    st <= SET; band <= 4'b1000; bit_i <= 2'd3; t <= '0;
                    busy <= 1'b1; done <= 1'b0; wlen <= 10'd255;
                  end
            SET:  if (t == 10'(SETTLE)) begin c0 <= fbcnt; t <= '0; st <= MEAS; end
            MEAS: if (t == wlen) begin
                    // keep the trial bit when fb is too fast or exact
                    if (dev < 0) band[bit_i] <= 1'b0;
                    if (bit_i == 2'd1) begin
                        band[0] <= 1'b0; wlen <= 10'd511; st <= PAIR0;
                    end else begin
                        band[bit_i - 2'd1] <= 1'b1; bit_i <= bit_i - 2'd1; st <= SET;
                    end
                    t <= '0;
                  end
            PAIR0: if (t == 10'(SETTLE)) c0 <= fbcnt;
                   else if (t == 10'(SETTLE) + wlen + 10'd1) begin
                       dev_a <= dev; band[0] <= 1'b1; t <= '0; st <= PAIR1;
                   end
            PAIR1: if (t == 10'(SETTLE)) c0 <= fbcnt;
                   else if (t == 10'(SETTLE) + wlen + 10'd1) begin
                       if (abs_a < abs_b) band[0] <= 1'b0;   // tie: the higher code
                       st <= FIN;
                   end
            FIN:  begin
                    busy <= 1'b0; done <= 1'b1;
                    if (start) begin                    // a new search at once
                        st <= SET; band <= 4'b1000; bit_i <= 2'd3; t <= '0;
                        busy <= 1'b1; done <= 1'b0; wlen <= 10'd255;
                    end
                  end
            default: st <= IDLE;
            endcase
        end
    end
endmodule
