// Flip-flops of the logic onto sky130hd cells (ORFS's DFF_MAP_FILE, flow/config.mk). The flow
// legalises every register to these five kinds (yosys dfflegalize) and maps them here. The one
// kind the stock mapping leaves unmapped is the register loaded with a preset while reset is low
// (an asynchronous load: lms's gain, trim and rtrim, accum's word): it becomes a flop with
// asynchronous set and reset, set = reset low and preset 1, reset = reset low and preset 0, the
// same value at every instant (the presets are still while tt_fb is held in reset).
module $_DFF_P_ (input C, input D, output Q);
    sky130_fd_sc_hd__dfxtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .Q(Q));
endmodule

module $_DFF_PN0_ (input C, input D, input R, output Q);
    sky130_fd_sc_hd__dfrtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

module $_DFF_PN1_ (input C, input D, input R, output Q);
    sky130_fd_sc_hd__dfstp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(R), .Q(Q));
endmodule

// the sign flop's capture on fb's falling edge [DR-15]
module $_DFF_NN0_ (input C, input D, input R, output Q);
    sky130_fd_sc_hd__dfrtn_1 _TECHMAP_REPLACE_ (.CLK_N(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

module $_DFFSR_PNN_ (input C, input D, input S, input R, output Q);
    sky130_fd_sc_hd__dfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(S), .RESET_B(R), .Q(Q), .Q_N());
endmodule
