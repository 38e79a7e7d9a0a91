// seq -- start-up and calibration sequencer, ref clock domain.
//
// tanktune architecture, "Logic"; design review DR-4 and DR-14.
//   RST    en = 0 (held while rst_n is low)
//   READY  en = 1, wait for the analog `ready` (bias and DTC started)
//   PRESET filter at vmid, pump off; tt_fb reset for 8 cycles (presets load)
//   BAND   band search (or the band override), pump still off
//   TRIM   icp from the chosen band's gain: the pump code of the band table
//          (regs), which the host writes from the bands' measured gains
//          [DR-14]; the override code when set
//   CLOSE  preset released, 512 cycles of loop settling
//   LMS    LMS taps enabled, lock detection enabled; stays here
// A `restart` (a write to channel or band) returns to PRESET from any state
// after READY [DR-4].
`timescale 1ns/1ps
module seq (
    input  logic       clk,        // ref
    input  logic       rst_n,
    input  logic       ready,      // synchronised
    input  logic       restart,    // pulse
    input  logic       band_ovr,   // 1: skip the search, use band_set
    input  logic       bs_done,
    output logic       en,
    output logic       preset,
    output logic       fb_rst_n,   // tt_fb's reset (synchronised into fb by the top)
    output logic       bs_start,
    output logic       use_search, // band from the search (else the override)
    output logic       lms_on,
    output logic       ld_en,
    output logic [2:0] state
);
    localparam logic [2:0] RST = 3'd0, READY = 3'd1, PRESET = 3'd2, BAND = 3'd3,
                           TRIM = 3'd4, CLOSE = 3'd5, LMS = 3'd6;
    logic [9:0] t;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RST; t <= '0; en <= 1'b0; preset <= 1'b1; fb_rst_n <= 1'b0;
            bs_start <= 1'b0; use_search <= 1'b1; lms_on <= 1'b0; ld_en <= 1'b0;
        end else begin
            t <= t + 10'd1;
            bs_start <= 1'b0;
            if (restart && state != RST && state != READY) begin
                state <= PRESET; t <= '0; preset <= 1'b1; fb_rst_n <= 1'b0;
                lms_on <= 1'b0; ld_en <= 1'b0;
            end else case (state)
            RST:    begin en <= 1'b1; state <= READY; t <= '0; end
            READY:  if (ready) begin state <= PRESET; t <= '0; end
            PRESET: begin
                        if (t == 10'd8) fb_rst_n <= 1'b1;
                        if (t == 10'd64) begin
                            state <= BAND; t <= '0;
                            use_search <= !band_ovr;
                            bs_start <= !band_ovr;
                        end
                    end
            BAND:   if (t > 10'd2 && (band_ovr || bs_done)) begin state <= TRIM; t <= '0; end
            TRIM:   if (t == 10'd4) begin state <= CLOSE; t <= '0; preset <= 1'b0; end
            CLOSE:  if (t == 10'd511) begin state <= LMS; t <= '0; lms_on <= 1'b1; ld_en <= 1'b1; end
            LMS:    t <= '0;
            default: state <= RST;
            endcase
        end
    end
endmodule
