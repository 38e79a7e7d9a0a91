// sync2 -- two-flop synchroniser of one bit into the clock `clk`.
// The only way a level crosses between the fb and ref domains in tt_logic
// (with the Gray-coded fb count, whose bits change one at a time).
// `en` (default 1) holds both flops: a status copy sampled only now and then
// takes clock edges only then (the synthesised netlist gates their clock).
`timescale 1ns/1ps
module sync2 #(parameter logic RESET_VALUE = 1'b0) (
    input  logic clk,     // destination clock
    input  logic rst_n,   // asynchronous, active low
    input  logic d,       // from the other domain
    output logic q,       // d, two enabled destination edges later
    input  logic en = 1'b1
);
    logic m;              // may go metastable; resolves within one cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin m <= RESET_VALUE; q <= RESET_VALUE; end
        else if (en) begin m <= d;      q <= m;           end
endmodule
