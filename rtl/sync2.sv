// sync2 -- two-flop synchroniser of one bit into the clock `clk`.
// The only way a level crosses between the fb and ref domains in tt_logic
// (with the Gray-coded fb count, whose bits change one at a time).
`timescale 1ns/1ps
module sync2 #(parameter logic RESET_VALUE = 1'b0) (
    input  logic clk,     // destination clock
    input  logic rst_n,   // asynchronous, active low
    input  logic d,       // from the other domain
    output logic q        // d, two destination edges later
);
    logic m;              // may go metastable; resolves within one cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin m <= RESET_VALUE; q <= RESET_VALUE; end
        else        begin m <= d;           q <= m;           end
endmodule
