// tb_reset -- Icarus reset test of the whole logic (tanktune row logic_reset).
// Reset held with both clocks running; after its release and 16 ref cycles
// with fb, sign and ready held still (no analog yet) every output of
// tt_logic is read: any X or Z bit is counted.  Prints unknown_outputs = N.
`timescale 1ns/1ps
module tb_reset;
    logic ref_clk = 0, fb = 0, rst_n = 0;
    logic [15:0] rdata;
    logic en, preset, lock, cal_fail;
    logic [3:0] band, icp, trim;
    logic [1:0] pre_lvl;
    logic [2:0] rtrim;
    logic [7:0] code;
    logic [1:0] mod;
    integer n = 0, i;
    tt_logic dut (.ref_clk, .rst_n, .fb, .sign(1'b0), .ready(1'b0), .ref_d(1'b0), .fb_d(1'b0),
                  .we(1'b0), .addr(4'd8), .wdata(16'd0), .rdata,
                  .en, .preset, .pre_lvl, .band, .icp, .trim, .rtrim, .code, .mod, .lock, .cal_fail);
    always #4.1667 ref_clk = ~ref_clk;
    always #4.03 fb = ~fb;
    initial begin
        #50 rst_n = 1;
        repeat (16) @(posedge ref_clk);
        #1;
        for (i = 0; i < 16; i = i + 1) if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) n = n + 1;
        for (i = 0; i < 4; i = i + 1) begin
            if (band[i] !== 1'b0 && band[i] !== 1'b1) n = n + 1;
            if (icp[i]  !== 1'b0 && icp[i]  !== 1'b1) n = n + 1;
            if (trim[i] !== 1'b0 && trim[i] !== 1'b1) n = n + 1;
        end
        for (i = 0; i < 3; i = i + 1) if (rtrim[i] !== 1'b0 && rtrim[i] !== 1'b1) n = n + 1;
        for (i = 0; i < 8; i = i + 1) if (code[i] !== 1'b0 && code[i] !== 1'b1) n = n + 1;
        for (i = 0; i < 2; i = i + 1) if (mod[i] !== 1'b0 && mod[i] !== 1'b1) n = n + 1;
        for (i = 0; i < 2; i = i + 1) if (pre_lvl[i] !== 1'b0 && pre_lvl[i] !== 1'b1) n = n + 1;
        if (en !== 1'b0 && en !== 1'b1) n = n + 1;
        if (preset !== 1'b0 && preset !== 1'b1) n = n + 1;
        if (lock !== 1'b0 && lock !== 1'b1) n = n + 1;
        if (cal_fail !== 1'b0 && cal_fail !== 1'b1) n = n + 1;
        $display("unknown_outputs = %0d", n);
        $finish;
    end
endmodule
