// tb_logic -- tanktune's logic closed around the real-number analog model.
//
// One case a run, set by plusargs (bench/logic.py reads tests/cases/logic/
// and passes them).  Bounded by simulated ref cycles (+cycles).  Prints one
// line "RESULT key=value ..." that the Python side checks.
//   +nint +frac           channel
//   +gain +rtrim          gain preset (1/16 code per LO period), rtrim preset
//   +phase_ps             start phase: the analog IP's enable reaches it phase_ps after the
//                         logic raises it, so the oscillator and divider start at that phase
//                         of the reference (the reference itself starts at time 0)
//   +vco_shift_ppm +hold +hold_mv +dtc_scale_pct   fault inputs of the model
//   +write_at +nint2 +frac2   channel write at that ref cycle
//   +slip_at +slip_ppm +slip_len  oscillator shift for slip_len cycles
//   +reset_at             reset pulse (10 ref cycles) at that ref cycle
//   +cal_at               calibration request (register 4, bit 7) at that ref cycle
//   +drift_at +drift_ppm +drift_len  oscillator drifting by drift_ppm over drift_len cycles
//   +vco_kscale_pct       the oscillator's gain scaled about 0.9 V (fault input)
//   +trace=N              a TRACE line every N ref cycles
`timescale 1ns/1fs
module tb_logic;
    logic ref_clk = 1'b0, rst_n = 1'b0, we = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] wdata = '0, rdata;
    logic en, preset, lock, cal_fail, fb, sign, ready, ref_d, fb_d;
    logic [3:0] band, icp, trim;
    logic [1:0] pre_lvl;
    logic [2:0] rtrim;
    logic [7:0] code;
    logic [1:0] mod;
    real vctrl, f_vco, vco_shift = 0.0, hold_v = 0.0, dtc_scale = 0.0, vco_kscale = 0.0;
    logic hold = 1'b0;
    logic en_a = 1'b0;              // en as the analog IP sees it, phase_ps later
    always @(posedge en) en_a <= #(phase_ps * 1e-3) 1'b1;
    always @(negedge en) en_a <= #(phase_ps * 1e-3) 1'b0;

    int cycles = 20000, nint = 14, frac = 52429, gain = 3850, rt = 4;
    int phase_ps = 0, shift_ppm = 0, hold_i = 0, hold_mv = 0, dscale = 0;
    int write_at = -1, nint2 = 14, frac2 = 0, slip_at = -1, slip_ppm = 20000, slip_len = 40;
    int drift_at = -1, drift_ppm = 0, drift_len = 1;
    int reset_at = -1, trace = 0, cal_at = -1, kscale_pct = 0;
    int gain_lock = -1;
    int cyc = 0, ev_at = -1;
    longint first_lock = -1, relock = -1, lost_at = -1;
    int locks_before_event = 0, lock_rises = 0, xs = 0;
    logic lock_d = 1'b0;

    // frequency within 10 ppm (lock time, the specification's row lock_time): e, fb's edge
    // against the nearest ref edge, averaged over windows of 128 fb edges; a window whose mean
    // moves more than 10 ppm of 128 ref periods (10.7 ps) from the last one is a window off
    // frequency; settle10 is the ref cycle of the last such window.
    realtime t_ref_last = 0.0;
    real e_ns, e_sum = 0.0, e_mean_prev = 0.0;
    int  e_n = 0, settle10 = -1;
    bit  e_prev_ok = 1'b0;
    always @(posedge ref_clk) t_ref_last = $realtime;
    always @(posedge fb) if (rst_n) begin
        e_ns = $realtime - t_ref_last;
        if (e_ns > 4.1666667) e_ns -= 8.3333333;
        e_sum += e_ns; e_n++;
        if (e_n == 128) begin
            if (!e_prev_ok || (e_sum / 128.0 - e_mean_prev) > 10e-6 * 128 * 8.3333333
                           || (e_mean_prev - e_sum / 128.0) > 10e-6 * 128 * 8.3333333)
                settle10 = cyc;
            e_mean_prev = e_sum / 128.0; e_prev_ok = 1'b1; e_sum = 0.0; e_n = 0;
        end
    end

    tt_logic dut (
        .ref_clk, .rst_n, .fb, .sign, .ready, .ref_d, .fb_d,
        .we, .addr, .wdata, .rdata,
        .en, .preset, .pre_lvl, .band, .icp, .trim, .rtrim, .code, .mod, .lock, .cal_fail
    );

    pll_analog_rn ana (
        .ref_clk, .en(en_a), .preset, .pre_lvl, .band, .icp, .trim, .rtrim, .code, .mod,
        .fb, .sign, .ref_d, .fb_d, .ready, .vctrl, .f_vco,
        .vco_shift, .vco_kscale, .vctrl_hold(hold), .vctrl_hold_v(hold_v), .dtc_scale
    );

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge ref_clk); we = 1'b1; addr = a; wdata = d;
        @(negedge ref_clk); we = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("gain=%d", gain));
        void'($value$plusargs("rtrim=%d", rt));
        void'($value$plusargs("phase_ps=%d", phase_ps));
        void'($value$plusargs("vco_shift_ppm=%d", shift_ppm));
        void'($value$plusargs("hold=%d", hold_i));
        void'($value$plusargs("hold_mv=%d", hold_mv));
        void'($value$plusargs("dtc_scale_pct=%d", dscale));
        void'($value$plusargs("write_at=%d", write_at));
        void'($value$plusargs("nint2=%d", nint2));
        void'($value$plusargs("frac2=%d", frac2));
        void'($value$plusargs("slip_at=%d", slip_at));
        void'($value$plusargs("slip_ppm=%d", slip_ppm));
        void'($value$plusargs("slip_len=%d", slip_len));
        void'($value$plusargs("reset_at=%d", reset_at));
        void'($value$plusargs("trace=%d", trace));
        void'($value$plusargs("cal_at=%d", cal_at));
        void'($value$plusargs("drift_at=%d", drift_at));
        void'($value$plusargs("drift_ppm=%d", drift_ppm));
        void'($value$plusargs("drift_len=%d", drift_len));
        void'($value$plusargs("vco_kscale_pct=%d", kscale_pct));
        vco_kscale = kscale_pct * 1e-2;
        ev_at = (write_at > slip_at) ? write_at : slip_at;
        if (drift_at > ev_at) ev_at = drift_at;
        if (reset_at > ev_at) ev_at = reset_at;
        vco_shift = shift_ppm * 1e-6;
        hold = (hold_i != 0);
        hold_v = hold_mv * 1e-3;
        dtc_scale = dscale * 1e-2;
        forever #(4.166667) ref_clk = ~ref_clk;
    end

    initial begin
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        wr(4'd5, 16'(gain));
        wr(4'd6, 16'({rt[2:0], 4'd8}));
        wr(4'd0, 16'(nint));
        wr(4'd1, 16'(frac));
    end

    always @(posedge ref_clk) begin
        cyc <= cyc + 1;
        lock_d <= lock;
        if (rst_n && cyc > 8 && (^{en, preset, band, icp, trim, rtrim, code, mod, lock, cal_fail} === 1'bx))
            xs <= xs + 1;
        if (lock && !lock_d) begin
            lock_rises <= lock_rises + 1;
            if (first_lock < 0) begin first_lock <= cyc; gain_lock <= int'(dut.u_fb.gain); end
            else if (relock < 0 && (write_at >= 0 || reset_at >= 0 || slip_at >= 0 || drift_at >= 0) &&
                     cyc > write_at && cyc > reset_at && cyc > slip_at && cyc > drift_at) relock <= cyc;
        end
        // the first loss of lock after the case's ev_at (or at all, without one)
        if (!lock && lock_d && cyc > ev_at && lost_at <= ev_at) lost_at <= cyc;
        // calibration request: addr 4 with bit 7, the LMS fields at their defaults
        if (cyc == cal_at) fork wr(4'd4, 16'h0093); join_none
        if (cyc == write_at) fork begin wr(4'd0, 16'(nint2)); wr(4'd1, 16'(frac2)); end join_none
        // slow drift: the oscillator moves by drift_ppm over drift_len cycles from drift_at, and stays
        if (drift_at >= 0 && cyc >= drift_at && cyc <= drift_at + drift_len)
            vco_shift <= (shift_ppm + drift_ppm * real'(cyc - drift_at) / real'(drift_len)) * 1e-6;
        if (cyc == slip_at) vco_shift <= slip_ppm * 1e-6;
        if (cyc == slip_at + slip_len) vco_shift <= shift_ppm * 1e-6;
        if (cyc == reset_at) rst_n <= 1'b0;
        if (cyc == reset_at + 10) fork begin
            rst_n = 1'b1;
            wr(4'd5, 16'(gain)); wr(4'd6, 16'({rt[2:0], 4'd8}));
            wr(4'd0, 16'(nint)); wr(4'd1, 16'(frac));
        end join_none
        if (trace > 0 && cyc % trace == 0)
            $display("TRACE cyc=%0d state=%0d band=%0d icp=%0d gain=%0d trim=%0d rtrim=%0d off_done=%0d lock=%0d vctrl_mv=%0d",
                     cyc, dut.state, band, icp, dut.u_fb.gain, trim, rtrim, dut.u_fb.off_done, lock, int'(vctrl * 1000.0));
        if (cyc == cycles) begin
            $display("RESULT first_lock=%0d relock=%0d lost_at=%0d lock_end=%0d cal_fail=%0d band=%0d icp=%0d gain=%0d trim=%0d rtrim=%0d vctrl_mv=%0d x_outputs=%0d lock_rises=%0d gain_lock=%0d gdev=%0d pair_c=%0d dev_c=%0d dev_c1=%0d settle10=%0d",
                     first_lock, relock, lost_at, lock, cal_fail, band, icp, dut.u_fb.gain, trim, rtrim,
                     int'(vctrl * 1000.0), xs, lock_rises, gain_lock, int'(dut.u_bs.gdev), int'(dut.u_bs.c),
                     int'(dut.u_bs.dev_c), int'(dut.u_bs.dev_c1), settle10);
            $finish;
        end
    end
endmodule
