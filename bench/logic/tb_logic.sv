// tb_logic -- tanktune's logic closed around the real-number analog model.
//
// One case a run, set by plusargs (bench/logic.py reads tests/cases/logic/
// and passes them).  Bounded by simulated ref cycles (+cycles).  Prints one
// line "RESULT key=value ..." that the Python side checks; the models' own
// "ASSERT <block>.<check>: ..." lines go to the same stdout.
// From reset: the IP starts from its reset values and the bench writes only
// the channel (registers 0, 1), after the reset's release and after a reset
// pulse; a host write beyond that is a case's own (+gain, +w1c_calfail_at).
// Between writes the bench reads register 8 (status) every ref cycle, as a
// host polling it: lock, cal_fail, band, learnt, retries, ready.
//   +nint +frac           channel
//   +gain +rtrim          host's gain preset (register 5, 1/16 code per LO period
//                         at the calibration channel) and its range trim
//                         (register 6), written after the channel; none without
//   +phase_ps             start phase: the analog IP's enable reaches it phase_ps after the
//                         logic raises it, so the oscillator and divider start at that phase
//                         of the reference (the reference itself starts at time 0)
//   +vco_shift_ppm +hold +hold_mv +dtc_scale_pct   fault inputs of the model
//   +write_at +nint2 +frac2   channel write at that ref cycle
//   +slip_at +slip_ppm +slip_len  oscillator shift for slip_len cycles
//   +reset_at             reset pulse (10 ref cycles) at that ref cycle
//   +cal_at               calibration request (register 4, bit 7) at that ref cycle
//   +w1c_calfail_at       write 1 to register 8 bit 1 (clear the sticky cal_fail) at that cycle
//   +drift_at +drift_ppm +drift_len  oscillator drifting by drift_ppm over drift_len cycles
//   +vco_kscale_pct       the oscillator's gain scaled about 0.9 V (fault input)
//   +start_late_ns        the DTC starting late: no fb edge (nor fb_d) and no ready reach the
//                         logic until start_late_ns after the analog IP's enable
//   +ready_tied           the logic's ready input tied high (an analog top without ready)
//   +shift_search_ppm     the oscillator shifted by this (relative to +vco_shift_ppm) from the
//                         start until the sequencer first closes the loop (state CLOSE), then
//                         restored: a search that chooses a wrong band
//   +trace=N              a TRACE line every N ref cycles
`timescale 1ns/1fs
module tb_logic;
    logic ref_clk = 1'b0, rst_n = 1'b0, we = 1'b0;
    logic [3:0] addr = 4'd8;
    logic [15:0] wdata = '0, rdata;
    logic en, preset, lock, cal_fail, fb, sign, ready, ref_d, fb_d;
    logic fb_l, fb_d_l, ready_l;    // fb, fb_d and ready as the logic sees them
    logic [3:0] band, icp, trim;
    logic [1:0] pre_lvl;
    logic [2:0] rtrim;
    logic [7:0] code;
    logic [1:0] mod;
    real vctrl, f_vco, vco_shift = 0.0, hold_v = 0.0, dtc_scale = 0.0, vco_kscale = 0.0;
    logic hold = 1'b0;
    logic en_a = 1'b0;              // en as the analog IP sees it, phase_ps later
    logic late_ok = 1'b0;           // the DTC's output reaches the logic (start_late_ns)
    always @(posedge en) en_a <= #(phase_ps * 1e-3) 1'b1;
    always @(negedge en) en_a <= #(phase_ps * 1e-3) 1'b0;
    always @(posedge en_a) late_ok <= #(start_late_ns * 1.0) 1'b1;
    always @(negedge en_a) late_ok <= 1'b0;
    assign fb_l    = fb & late_ok;
    assign fb_d_l  = fb_d & late_ok;
    assign ready_l = ready_tied ? 1'b1 : (ready & late_ok);

    int cycles = 20000, nint = 14, frac = 52429, gain = -1, rt = 4;
    int phase_ps = 0, shift_ppm = 0, hold_i = 0, hold_mv = 0, dscale = 0;
    int write_at = -1, nint2 = 14, frac2 = 0, slip_at = -1, slip_ppm = 20000, slip_len = 40;
    int drift_at = -1, drift_ppm = 0, drift_len = 1;
    int reset_at = -1, trace = 0, cal_at = -1, kscale_pct = 0, w1c_at = -1;
    int start_late_ns = 0, ready_tied = 0, shift_search_ppm = 0;
    int gain_lock = -1, gain_start = -1;
    int cyc = 0, ev_at = -1;
    longint first_lock = -1, relock = -1, lost_at = -1;
    longint learnt_at = -1, ready_at = -1, ready_s_at = -1, bs_open = -1, closed_at = -1;
    int locks_before_event = 0, lock_rises = 0, xs = 0, searches = 0;
    logic lock_d = 1'b0, learnt_d = 1'b0;
    logic [15:0] st8 = '0;          // register 8 as last read
    int vmin_mv = 99999, vmax_mv = -99999;   // vctrl's extremes from the first close on

    // frequency within 10 ppm (lock time, the specification's row lock_time), on the LO's own
    // phase: at each divider edge the oscillator model has run C LO cycles (half its own) since
    // the channel was set, at time t; e = t - C / f_ch is the LO's phase against the channel's
    // ideal, in ps. Over every alignment (a sliding pair of windows, one a divider edge), the
    // mean of the last 128 edges' e against the mean of the 128 before it: a difference over
    // 10 ppm of 128 ref periods (10.7 ps) is an edge off frequency, and settle10 is the ref
    // cycle of the last such edge. A channel write starts the measure again.
    localparam real WIN_PS = 10e-6 * 128 * 8333.3333;
    real    f_ch = 0.0, lo_t0 = 0.0, e_ps;
    longint lo_c0 = 0;
    real    e_buf [256];
    real    s_new = 0.0, s_old = 0.0;   // sums of the last 128 e and of the 128 before
    int     e_n = 0, settle10 = -1;
    int     lo_epoch = 0, lo_seen = -1;  // a channel write or reset pulse: a new epoch
    always @(posedge ana.u_div.div) if (rst_n) begin
        if (lo_seen != lo_epoch) begin
            f_ch  = ((cyc > write_at && write_at >= 0) ? (real'(nint2) + real'(frac2) / 65536.0)
                                                        : (real'(nint) + real'(frac) / 65536.0)) * 120e6;
            lo_c0 = ana.u_div.lo_cnt; lo_t0 = ana.u_div.t_cross; lo_seen = lo_epoch; e_n = 0;
            s_new = 0.0; s_old = 0.0;
        end
        e_ps = ((ana.u_div.t_cross - lo_t0) - real'(ana.u_div.lo_cnt - lo_c0) / f_ch) * 1e12;
        // slide: e_buf[e_n % 256] is the edge 256 back (dropped from the old window), and
        // e_buf[(e_n - 128) % 256] moves from the new window to the old
        if (e_n >= 256) s_old -= e_buf[e_n % 256];
        if (e_n >= 128) begin s_old += e_buf[(e_n - 128) % 256]; s_new -= e_buf[(e_n - 128) % 256]; end
        s_new += e_ps;
        e_buf[e_n % 256] = e_ps;
        e_n++;
        if (e_n < 256 || s_new / 128.0 - s_old / 128.0 > WIN_PS || s_old / 128.0 - s_new / 128.0 > WIN_PS)
            settle10 = cyc;
    end
    always @(posedge ref_clk) if ((cyc == write_at && write_at >= 0) || (cyc == reset_at && reset_at >= 0))
        lo_epoch <= lo_epoch + 1;

    tt_logic dut (
        .ref_clk, .rst_n, .fb(fb_l), .sign, .ready(ready_l), .ref_d, .fb_d(fb_d_l),
        .we, .addr, .wdata, .rdata,
        .en, .preset, .pre_lvl, .band, .icp, .trim, .rtrim, .code, .mod, .lock, .cal_fail
    );

    pll_analog_rn ana (
        .ref_clk, .en(en_a), .preset, .pre_lvl, .band, .icp, .trim, .rtrim, .code, .mod,
        .fb, .sign, .ref_d, .fb_d, .ready, .vctrl, .f_vco,
        .vco_shift, .vco_kscale, .vctrl_hold(hold), .vctrl_hold_v(hold_v), .dtc_scale
    );

    // one register write; the address returns to 8 (status), which the bench reads between writes
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge ref_clk); we = 1'b1; addr = a; wdata = d;
        @(negedge ref_clk); we = 1'b0; addr = 4'd8;
    endtask

    // after a reset's release: the channel, and the host's preset only where the case has one
    task automatic host_start();
        wr(4'd0, 16'(nint));
        wr(4'd1, 16'(frac));
        if (gain >= 0) begin wr(4'd5, 16'(gain)); wr(4'd6, 16'({rt[2:0], 4'd8})); end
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
        void'($value$plusargs("w1c_calfail_at=%d", w1c_at));
        void'($value$plusargs("drift_at=%d", drift_at));
        void'($value$plusargs("drift_ppm=%d", drift_ppm));
        void'($value$plusargs("drift_len=%d", drift_len));
        void'($value$plusargs("vco_kscale_pct=%d", kscale_pct));
        void'($value$plusargs("start_late_ns=%d", start_late_ns));
        void'($value$plusargs("ready_tied=%d", ready_tied));
        void'($value$plusargs("shift_search_ppm=%d", shift_search_ppm));
        vco_kscale = kscale_pct * 1e-2;
        ev_at = (write_at > slip_at) ? write_at : slip_at;
        if (drift_at > ev_at) ev_at = drift_at;
        if (reset_at > ev_at) ev_at = reset_at;
        vco_shift = (shift_ppm + shift_search_ppm) * 1e-6;
        hold = (hold_i != 0);
        hold_v = hold_mv * 1e-3;
        dtc_scale = dscale * 1e-2;
        forever #(4.166667) ref_clk = ~ref_clk;
    end

    initial begin
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        host_start();
    end

    // the IP's lock flag and the sequencer's state as they change, in the same stream as the
    // models' ASSERT lines, so the bench can say in which phase each firing came
    always @(lock or dut.u_seq.state or rst_n)
        $display("PHASE lock=%0d state=%0d rst_n=%0d at %.3f us", lock, dut.u_seq.state, rst_n, $realtime * 1e-3);

    always @(posedge ref_clk) begin
        cyc <= cyc + 1;
        lock_d <= lock;
        if (!we && addr == 4'd8) st8 = rdata;
        learnt_d <= st8[11];
        if (st8[11] && !learnt_d && learnt_at < 0) learnt_at <= cyc;
        if (st8[15] && ready_s_at < 0) ready_s_at <= cyc;          // ready as register 8 reads it
        if (ready_l && ready_at < 0 && rst_n) ready_at <= cyc;     // ready at the logic's input
        if (dut.u_seq.bs_start && rst_n) begin
            searches <= searches + 1;
            if (bs_open < 0) bs_open <= cyc;
            if (gain_start < 0 && !dut.u_seq.cal_mode) gain_start <= int'(dut.u_fb.gain);
        end
        // the oscillator's search-time shift, undone when the loop first closes
        if (closed_at < 0 && dut.u_seq.state == 3'd5) begin
            closed_at <= cyc;
            if (shift_search_ppm != 0) vco_shift <= shift_ppm * 1e-6;
        end
        if (closed_at >= 0) begin
            if (int'(vctrl * 1000.0) < vmin_mv) vmin_mv <= int'(vctrl * 1000.0);
            if (int'(vctrl * 1000.0) > vmax_mv) vmax_mv <= int'(vctrl * 1000.0);
        end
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
        if (cyc == w1c_at) fork wr(4'd8, 16'h0002); join_none
        if (cyc == write_at) fork begin wr(4'd0, 16'(nint2)); wr(4'd1, 16'(frac2)); end join_none
        // slow drift: the oscillator moves by drift_ppm over drift_len cycles from drift_at, and stays
        if (drift_at >= 0 && cyc >= drift_at && cyc <= drift_at + drift_len)
            vco_shift <= (shift_ppm + drift_ppm * real'(cyc - drift_at) / real'(drift_len)) * 1e-6;
        if (slip_at >= 0 && cyc == slip_at) vco_shift <= slip_ppm * 1e-6;
        if (slip_at >= 0 && cyc == slip_at + slip_len) vco_shift <= shift_ppm * 1e-6;
        if (cyc == reset_at) begin rst_n <= 1'b0; learnt_at <= -1; end
        if (cyc == reset_at + 10) fork begin
            rst_n = 1'b1;
            host_start();
        end join_none
        if (trace > 0 && cyc % trace == 0)
            $display("TRACE cyc=%0d state=%0d band=%0d icp=%0d gain=%0d trim=%0d rtrim=%0d off_done=%0d lock=%0d st8=%04h vctrl_mv=%0d",
                     cyc, dut.u_seq.state, band, icp, dut.u_fb.gain, trim, rtrim, dut.u_fb.off_done, lock, st8, int'(vctrl * 1000.0));
        if (cyc == cycles) begin
            $display("RESULT first_lock=%0d relock=%0d lost_at=%0d lock_end=%0d cal_fail=%0d band=%0d icp=%0d gain=%0d trim=%0d rtrim=%0d vctrl_mv=%0d x_outputs=%0d lock_rises=%0d gain_lock=%0d gain_start=%0d gdev=%0d pair_c=%0d dev_c=%0d dev_c1=%0d pair_steps=%0d settle10=%0d learnt=%0d learnt_at=%0d retries=%0d ready_at=%0d ready_s_at=%0d bs_open=%0d searches=%0d closed_at=%0d cal_fail_port=%0d vmin_mv=%0d vmax_mv=%0d",
                     first_lock, relock, lost_at, lock, st8[1], st8[5:2], icp, dut.u_fb.gain, trim, rtrim,
                     int'(vctrl * 1000.0), xs, lock_rises, gain_lock, gain_start, int'(dut.u_bs.gdev), int'(dut.u_bs.c),
                     int'(dut.u_bs.dev_c), int'(dut.u_bs.dev_c1), int'(dut.u_bs.walk), settle10,
                     st8[11], learnt_at, st8[14:12], ready_at, ready_s_at, bs_open, searches, closed_at, cal_fail, vmin_mv, vmax_mv);
            $finish;
        end
    end
endmodule
