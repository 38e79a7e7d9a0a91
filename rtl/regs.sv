// regs -- register block, ref clock domain.
//
// tanktune architecture, "Logic".  One write port (we, addr, wdata) and one
// read port (addr -> rdata, combinational).  A write to the channel (0, 1)
// or the band (2) gives `restart`, which returns the sequencer to preset
// [DR-4].
//   addr  bits        field                                   reset
//   0     4:0         nint, integer part of N (14 or 15)      14
//   1     15:0        frac, fractional part of N (1/65536)    52429 (1776 MHz)
//   2     4, 3:0      band override enable, band               0, 8
//   3     4, 3:0      icp override enable, icp                 0, 8
//   4     0,1,4:2,6:5 LMS off_en, gain_en, win, step           1, 1, 4, 0
//         7 (w)       1: calibrate now (gain tap at the fixed
//                     calibration channel, then back to the channel)
//   5     11:0        gain preset at the calibration channel,  1656
//                     1/16 code per LO period (scaled to each channel; a
//                     write replaces the base word and sets `learnt`: the
//                     host's word is taken as the learnt one).  The reset
//                     word is for range trim 7, the DTC's longest range:
//                     within about 23 % of the DTC's words at tt, ss and
//                     ff (1603, 1350, 2031 at 1770 MHz, fed by the bias
//                     block; doc/notes/dtc-range-spread.md), so the first learn
//                     never starts on a range short of a period
//   6     3:0, 6:4    trim preset, rtrim preset (a write       8, 7
//                     replaces the base trims; `learnt` as it was)
//   7     7:0         pump-trim target dn: band gain count at  142
//                     pump code 8, 1/16 count (pump_trim)
//   8 (r) 0 lock, 1 cal_fail (sticky), 5:2 band, 6 off_done, 9:7 seq state,
//         10 cal_mode, 11 learnt (the gain word learnt since the last cold
//         reset, or written by the host), 14:12 retries (the never-locked
//         watchdog's count, saturating at 7), 15 ready (synchronised)
//   8 (w) 1: 1 clears the sticky cal_fail (write-1-to-clear; a failure still
//         present sets it again); the other bits are ignored
//   9 (r) 11:0 gain word in use
//   10(r) 3:0 trim, 6:4 rtrim
//   11(r) 7:0 band gain count gdev (signed), 11:8 pump code from it
`timescale 1ns/1ps
module regs (
    input  logic        clk,       // ref
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // configuration
    output logic [4:0]  nint,
    output logic [15:0] frac,
    output logic        band_ovr,
    output logic [3:0]  band_set,
    output logic        icp_ovr,
    output logic [3:0]  icp_set,
    output logic        off_en, gain_en,
    output logic [2:0]  win,
    output logic [1:0]  step,
    output logic [11:0] gain_preset,
    output logic [3:0]  trim_preset,
    output logic [2:0]  rtrim_preset,
    output logic [7:0]  dn,        // pump-trim target
    output logic        restart,
    output logic        cal_req,   // pulse: calibrate now
    output logic        gp_wr,     // pulse: gain preset written
    output logic        tp_wr,     // pulse: trim presets written
    output logic        cf_clr,    // pulse: write 1 to clear cal_fail
    // status
    input  logic        lock, cal_fail, off_done,
    input  logic        learnt, ready,
    input  logic [2:0]  retries,
    input  logic [3:0]  band,
    input  logic [2:0]  state,
    input  logic        cal_mode,
    input  logic signed [7:0] gdev,
    input  logic [3:0]  icp_meas,
    input  logic [11:0] gain,
    input  logic [3:0]  trim,
    input  logic [2:0]  rtrim
);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint <= 5'd14; frac <= 16'd52429; band_ovr <= 1'b0; band_set <= 4'd8;
            icp_ovr <= 1'b0; icp_set <= 4'd8; off_en <= 1'b1; gain_en <= 1'b1;
            win <= 3'd4; step <= 2'd0; gain_preset <= 12'd1656; trim_preset <= 4'd8;
            rtrim_preset <= 3'd7; dn <= 8'd142; restart <= 1'b0; cal_req <= 1'b0;
            gp_wr <= 1'b0; tp_wr <= 1'b0; cf_clr <= 1'b0;
        end else begin
            cf_clr  <= we && addr == 4'd8 && wdata[1];
            restart <= we && (addr == 4'd0 || addr == 4'd1 || addr == 4'd2);
            cal_req <= we && addr == 4'd4 && wdata[7];
            gp_wr   <= we && addr == 4'd5;
            tp_wr   <= we && addr == 4'd6;
            if (we) case (addr)
                4'd0: nint <= wdata[4:0];
                4'd1: frac <= wdata;
                4'd2: begin band_ovr <= wdata[4]; band_set <= wdata[3:0]; end
                4'd3: begin icp_ovr <= wdata[4]; icp_set <= wdata[3:0]; end
                4'd4: begin off_en <= wdata[0]; gain_en <= wdata[1]; win <= wdata[4:2]; step <= wdata[6:5]; end
                4'd5: gain_preset <= wdata[11:0];
                4'd6: begin trim_preset <= wdata[3:0]; rtrim_preset <= wdata[6:4]; end
                4'd7: dn <= wdata[7:0];
                default: ;
            endcase
        end
    end

    always_comb case (addr)
        4'd0:  rdata = {11'd0, nint};
        4'd1:  rdata = frac;
        4'd2:  rdata = {11'd0, band_ovr, band_set};
        4'd3:  rdata = {11'd0, icp_ovr, icp_set};
        4'd4:  rdata = {9'd0, step, win, gain_en, off_en};
        4'd5:  rdata = {4'd0, gain_preset};
        4'd6:  rdata = {9'd0, rtrim_preset, trim_preset};
        4'd7:  rdata = {8'd0, dn};
        4'd8:  rdata = {ready, retries, learnt, cal_mode, state, off_done, band, cal_fail, lock};
        4'd9:  rdata = {4'd0, gain};
        4'd10: rdata = {9'd0, rtrim, trim};
        4'd11: rdata = {4'd0, icp_meas, gdev};
        default: rdata = 16'd0;
    endcase
endmodule
