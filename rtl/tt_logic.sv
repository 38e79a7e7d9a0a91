// tt_logic -- tanktune's logic: the ref-domain control (regs, seq,
// band_search, pump_trim, gain_scale, lockdet) and the fb-domain tt_fb,
// wired through named synchronisers and a Gray-coded count only.
//
// tanktune architecture, "Logic".  Crossings:
//   fb -> ref  cnt_gray (Gray count, one sync2 a bit), sign, off_done,
//              cal_fail, gain, trim, rtrim (one sync2 a bit: status, and the
//              word and trims captured by `cap` only after the LMS has been
//              off for eight ref cycles, when they are still)
//   ref -> fb  tt_fb's reset (asserted asynchronously, released through a
//              sync2 on fb), its static configuration (taken by fb-side
//              registers while tt_fb is held in reset, when it is settled),
//              the LMS enables (one sync2 a bit)
//   analog -> ref  ready (sync2)
//
// The gain word in LO-period units (second plan review, case 1): the word,
// trim and range trim that tt_fb runs with are captured whenever the
// sequencer passes PRESET, with the N they ran at (base), and tt_fb's next
// presets are the base word scaled to the N it is about to run at
// (gain_scale: word x N_base / N) and the base trims.  N is the channel's,
// or the fixed calibration channel N_CAL = 14.75 (1770 MHz, fraction 3/4,
// well away from an integer, inside the LO range) while the sequencer
// calibrates.  The gain tap learns wherever the fraction is 0.05 or more
// from an integer and is frozen within 0.05 (frac < 3277 or > 62259), so a
// near-integer channel runs on the word learnt at the calibration channel
// (or at the last fractional channel), scaled to its LO period.  A host
// write of the gain preset (at N_CAL) or of the trim presets replaces the
// base.
//
// The gain word from reset (tanktune logic, "The gain word from reset").
// `learnt` (register 8 bit 11) is 0 at a cold reset (rst_n) and rises once
// tt_fb's gain tap has converged (lms `conv`, synchronised) on any channel,
// or when the host writes the gain preset (its word is then the learnt
// one); it is a ref-domain flop, so tt_fb's reset at each PRESET, channel
// writes, relocks and calibration requests keep it.  While it is 0, tt_fb
// runs its first learn (`fast`: short windows, then the range trim search
// from the measured LSB), and a channel within 0.05 of an integer (nint 15
// with frac < 3277, or nint 14 with frac > 62259: 1794-1806 MHz, the only
// such region in 1750-1840 MHz) learns by period doublets (`split`, accum)
// instead of being frozen; once learnt, such a channel is frozen as before.
// The base (word, trims, N) captured at PRESET is what later channels get.
// Its reset value is the word 1656 at N_CAL with range trim 7, the DTC's
// longest range (rtl/regs.sv's reset values): the first learn starts on a
// range longer than a period at every corner, within about 23 % of the
// word, and the range trim search then picks the trim to keep.
//
// A failed calibration stays visible (DR-21): `cal_fail` is sticky here,
// set from tt_fb's synchronised cal_fail and cleared only by rst_n or a
// write of 1 to register 8 bit 1 (a failure still present sets it again).
// A run whose word failed (cal_fail) or sits saturated (4095 with rtrim 7,
// or 0 with rtrim 0) is never captured as the base: the base keeps the last
// good word (or the reset preset), and the sequencer serves the channel on
// it as usual (lock reported as usual, `learnt` unchanged).
//   pe_ok      fb-side flop (clock fb_d) through a sync2; ref-side flop
//              (clock ref_d, 1 ns after ref) retimed by ref (7.3 ns later)
//
// pe_ok, this ref cycle's ref-fb error within the delay d (1 ns) [DR-11]:
// two flops and the analog IP's two delay lines (ref_d, fb_d: ref and fb
// delayed by d, two sky130hd dlygate4sd3_1 in series).
//   pe_a  clock fb_d,  D ref: 1 when ref rose before fb + d  (fb early < d)
//   pe_b  clock ref_d, D fb:  1 when fb rose before ref + d  and is still
//         high there                                         (fb late  < d)
// pe_ok = pe_a & pe_b: the error e = t_fb - t_ref lies in
// [-min(d, t_high - d), d], t_high fb's high time (1.7-2.5 ns on the
// transistors, about 3.5 ns in the model), so a window of +-d where fb is
// high 2d or longer.  d over corners (Liberty, two dlygate4sd3_1 at 1.3 fF,
// 23 ps slew): 1.03 ns at tt 25 C 1.80 V, 2.00 ns at ss 100 C 1.60 V,
// 0.72 ns at ff -40 C 1.95 V; any d in 0.5-2 ns tells a loop in lock
// (errors of picoseconds) from one off lock or slipping (errors that sweep
// the whole period).
`timescale 1ns/1ps
module tt_logic (
    input  logic        ref_clk,   // 120 MHz reference
    input  logic        rst_n,     // asynchronous, active low
    input  logic        fb,        // DTC output
    input  logic        sign,      // sign flop
    input  logic        ready,     // bias and DTC started
    input  logic        ref_d,     // ref delayed 1 ns (lock detector's window)
    input  logic        fb_d,      // fb delayed 1 ns
    // register port (ref domain)
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // to the analog IP
    output logic        en,
    output logic        preset,
    output logic [1:0]  pre_lvl,   // preset level: 0 vmid, 1 0.42 V, 2 1.38 V [DR-14]
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [3:0]  trim,
    output logic [2:0]  rtrim,
    output logic [7:0]  code,
    output logic [1:0]  mod,
    // status
    output logic        lock,
    output logic        cal_fail,  // sticky (register 8 bit 1, write 1 to clear)
    output logic        learnt,    // the gain word learnt since the cold reset
    output logic [2:0]  retries    // never-locked retries (seq), saturating at 7
);
    localparam logic [20:0] N_CAL = {5'd14, 16'hC000};   // 14.75, 1770 MHz

    // ---- ref domain ----
    logic [4:0]  nint;   logic [15:0] frac;
    logic band_ovr, icp_ovr, off_en, gain_en, restart, cal_req, gp_wr, tp_wr, cf_clr;
    logic ready_s, sign_s;
    logic [3:0]  band_set, icp_set, trim_preset, bs_band, icp_meas;
    logic [2:0]  win, rtrim_preset, state;
    logic [1:0]  step;
    logic [11:0] gain_preset;
    logic [7:0]  dn;
    logic fb_rst_req, bs_start, pt_start, pt_done, cap, sc_start, sc_done;
    logic lms_on, ld_en, cal_mode, bs_busy, bs_done;
    logic signed [7:0] gdev, dev_c, dev_c1;
    logic [7:0]  gray_s, fbcnt;
    // fb-domain signals and their ref-domain copies
    logic [7:0]  cnt_gray;
    logic [11:0] gain_fb, gain_s;
    logic [3:0]  trim_fb;
    logic [2:0]  rtrim_fb;            // lms's working copies of trim and rtrim (status)
    logic [3:0]  trim_s;
    logic [2:0]  rtrim_s;
    logic        off_done_fb, off_done_s, cal_fail_fb, cal_fail_s, conv_fb, conv_s;
    // the word's base and the N about to run
    logic [11:0] g_base, g_use;
    logic [20:0] n_base, n_run, n_next;
    logic [3:0]  trim_base;
    logic [2:0]  rtrim_base;
    logic        fb_live, freeze;

    regs u_regs (
        .clk(ref_clk), .rst_n, .we, .addr, .wdata, .rdata,
        .nint, .frac, .band_ovr, .band_set, .icp_ovr, .icp_set, .off_en, .gain_en,
        .win, .step, .gain_preset, .trim_preset, .rtrim_preset, .dn, .restart,
        .cal_req, .gp_wr, .tp_wr, .cf_clr,
        .lock, .cal_fail, .off_done(off_done_s), .learnt, .ready(ready_s), .retries, .band, .state, .cal_mode, .gdev, .icp_meas,
        .gain(gain_s), .trim(trim_s), .rtrim(rtrim_s)
    );

    sync2 u_sync_ready (.clk(ref_clk), .rst_n, .d(ready), .q(ready_s));
    sync2 u_sync_sign  (.clk(ref_clk), .rst_n, .d(sign),  .q(sign_s));
    sync2 u_sync_offd  (.clk(ref_clk), .rst_n, .d(off_done_fb), .q(off_done_s));
    sync2 u_sync_calf  (.clk(ref_clk), .rst_n, .d(cal_fail_fb), .q(cal_fail_s));
    sync2 u_sync_conv  (.clk(ref_clk), .rst_n, .d(conv_fb), .q(conv_s));
    for (genvar i = 0; i < 8; i++) begin : g_gray
        sync2 u_sync_gray (.clk(ref_clk), .rst_n, .d(cnt_gray[i]), .q(gray_s[i]));
    end
    // the word and trims are copied every ref cycle while the LMS is off (the
    // capture at PRESET reads them there) and once in 16 cycles while it runs
    // (status only): stat_en, from the fb count's low bits
    logic stat_en;
    assign stat_en = !lms_on || (fbcnt[3:0] == 4'd0);
    for (genvar i = 0; i < 12; i++) begin : g_gain
        sync2 u_sync_gain (.clk(ref_clk), .rst_n, .d(gain_fb[i]), .q(gain_s[i]), .en(stat_en));
    end
    for (genvar i = 0; i < 4; i++) begin : g_trim
        sync2 u_sync_trim (.clk(ref_clk), .rst_n, .d(trim_fb[i]), .q(trim_s[i]), .en(stat_en));
    end
    for (genvar i = 0; i < 3; i++) begin : g_rtrim
        sync2 u_sync_rtrim (.clk(ref_clk), .rst_n, .d(rtrim_fb[i]), .q(rtrim_s[i]), .en(stat_en));
    end
    // Gray to binary: bit i is the XOR of the Gray bits i..7, formed in three levels (a
    // suffix XOR by doubling) rather than a chain of seven, and registered: band_search and
    // lockdet read the count one ref cycle later, which moves each window's two ends alike
    // (a count over W cycles is still one over W cycles), and their one-cycle decisions
    // (the count's difference, its sign and |dev| compared) no longer start behind the
    // decode (the slow corner's worst path, 12.8 ns, ran through it)
    logic [7:0] gx1, gx2;
    assign gx1 = gray_s ^ (gray_s >> 1);
    assign gx2 = gx1 ^ (gx1 >> 2);
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) fbcnt <= '0;
        else        fbcnt <= gx2 ^ (gx2 >> 4);

    seq u_seq (
        .clk(ref_clk), .rst_n, .ready(ready_s), .restart, .cal_req, .bs_done, .pt_done, .sc_done, .lock,
        .en, .preset, .fb_rst_n(fb_rst_req), .cap, .sc_start, .bs_start, .pt_start,
        .lms_on, .ld_en, .cal_mode, .state, .retries
    );

    band_search u_bs (
        .clk(ref_clk), .rst_n, .start(bs_start), .ovr(band_ovr), .ovr_band(band_set), .fbcnt,
        .band(bs_band), .pre_lvl, .gdev, .dev_c, .dev_c1, .busy(bs_busy), .done(bs_done)
    );

    pump_trim u_pt (
        .clk(ref_clk), .rst_n, .start(pt_start), .gdev, .dn, .icp(icp_meas), .done(pt_done)
    );

    // ---- the word's base, scaled to the next N (second plan review, case 1) ----
    assign n_next = cal_mode ? N_CAL : {nint, frac};
    // a run's word that failed or sits saturated is never the base (DR-21)
    logic w_bad;
    assign w_bad = cal_fail_s || (gain_s == 12'd4095 && rtrim_s == 3'd7)
                              || (gain_s == 12'd0 && rtrim_s == 3'd0);
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            g_base <= 12'd1656; n_base <= N_CAL; trim_base <= 4'd8; rtrim_base <= 3'd7;
            n_run <= N_CAL; fb_live <= 1'b0; learnt <= 1'b0; cal_fail <= 1'b0;
        end else begin
            if (gp_wr)      begin g_base <= gain_preset; n_base <= N_CAL; end
            else if (cap && fb_live && !w_bad) begin g_base <= gain_s; n_base <= n_run; end
            if (tp_wr)      begin trim_base <= trim_preset; rtrim_base <= rtrim_preset; end
            else if (cap && fb_live && !w_bad) begin trim_base <= trim_s; rtrim_base <= rtrim_s; end
            // tt_fb runs (and its word is the one in use) from its release
            if (!fb_rst_req) fb_live <= 1'b0;
            else if (!fb_live) begin fb_live <= 1'b1; n_run <= n_next; end
            // learnt: sticky to the cold reset
            if (gp_wr || (conv_s && fb_live)) learnt <= 1'b1;
            // cal_fail: sticky, write 1 to clear; a failure present sets it again
            if (cal_fail_s) cal_fail <= 1'b1;
            else if (cf_clr) cal_fail <= 1'b0;
        end

    gain_scale u_gs (
        .clk(ref_clk), .rst_n, .start(sc_start), .word(g_base), .n_base, .n_new(n_next),
        .scaled(g_use), .done(sc_done)
    );

    // ---- pe_ok: ref-fb error within 1 ns [DR-11] ----
    logic pe_a, pe_b, pe_a_s, pe_b_r, pe_b_rr, pe_ok;
    always_ff @(posedge fb_d or negedge rst_n)
        if (!rst_n) pe_a <= 1'b0; else pe_a <= ref_clk;
    always_ff @(posedge ref_d or negedge rst_n)
        if (!rst_n) pe_b <= 1'b0; else pe_b <= fb;
    sync2 u_sync_pea (.clk(ref_clk), .rst_n, .d(pe_a), .q(pe_a_s));
    // pe_b: retimed by ref 7.3 ns after ref_d, then one more flop to line up with pe_a_s
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin pe_b_r <= 1'b0; pe_b_rr <= 1'b0; end
        else        begin pe_b_r <= pe_b;  pe_b_rr <= pe_b_r; end
    assign pe_ok = pe_a_s & pe_b_rr;

    lockdet u_ld (
        .clk(ref_clk), .rst_n, .en(ld_en), .fbcnt, .sgn(sign_s), .pe_ok, .lock
    );

    // gain tap frozen within 0.05 of an integer (second plan review, case 1);
    // never at the calibration channel
    logic [3:0] icp_next;
    logic       freeze_next;
    assign icp_next    = icp_ovr ? icp_set : icp_meas;
    assign freeze_next = !cal_mode && ((frac < 16'd3277) || (frac > 16'd62259));
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin band <= 4'd8; icp <= 4'd8; freeze <= 1'b0; end
        else if (band != bs_band || icp != icp_next || freeze != freeze_next) begin
            // written only on a change: their clock is gated in lock
            band   <= bs_band;
            icp    <= icp_next;
            freeze <= freeze_next;
        end

    // ---- ref -> fb ----
    logic fb_rst_n, fb_arst_n;
    logic [2:0] fb_rst_m;
    assign fb_arst_n = rst_n & fb_rst_req;
    // reset synchroniser: asserted at once, released on the fourth fb edge,
    // after the configuration registers below (taking it on every fb edge of
    // the reset) hold the values tt_fb loads as presets
    always_ff @(posedge fb or negedge fb_arst_n)
        if (!fb_arst_n) begin fb_rst_m <= '0; fb_rst_n <= 1'b0; end
        else            begin fb_rst_m <= {fb_rst_m[1:0], 1'b1}; fb_rst_n <= fb_rst_m[2]; end

    // The configuration tt_fb runs with.  Its static part (channel, presets,
    // freeze, window, step, learning dither) changes only in PRESET, and
    // is stable from 8 ref cycles before tt_fb's reset is released (the
    // scaled word is ready 27 cycles after sc_start, the release waits for
    // t >= 56): fb-side registers take it on every fb edge while tt_fb is held
    // in reset and hold it while it runs (their clock is gated then), so the
    // last edge they take sees a value settled for many cycles.  The LMS
    // enables change while tt_fb runs (lms_on) and cross through sync2.  A
    // host write of the window or step (register 4) reaches tt_fb at the next
    // pass through PRESET (a calibration request or a channel write).
    localparam int NS = 5 + 16 + 12 + 4 + 3 + 1 + 3 + 2 + 1 + 1 + 1;   // 49
    logic [NS-1:0] cfg, cfg_fb;
    // accum's learning dither wherever the gain tap learns (not frozen: the
    // calibration channel and any fraction 0.05 or more from an integer)
    // the first learn (fast) until `learnt`; period doublets (split) on a
    // near-integer channel in range while not learnt, never in calibration
    logic split_next;
    assign split_next = !cal_mode && !learnt &&
                        ((nint == 5'd15 && frac < 16'd3277) || (nint == 5'd14 && frac > 16'd62259));
    assign cfg = {n_next, g_use, trim_base, rtrim_base, freeze, win, step, !freeze,
                  split_next, !learnt};
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)         cfg_fb <= '0;
        else if (!fb_rst_n) cfg_fb <= cfg;
    logic offen_f, gainen_f;
    sync2 u_sync_offen  (.clk(fb), .rst_n, .d(off_en & lms_on),  .q(offen_f));
    sync2 u_sync_gainen (.clk(fb), .rst_n, .d(gain_en & lms_on), .q(gainen_f));
    logic [4:0]  nint_f;  logic [15:0] frac_f;  logic [11:0] gp_f;
    logic [3:0]  tp_f;    logic [2:0]  rp_f, win_f;  logic [1:0] step_f;
    logic        freeze_f, dith_f, split_f, fast_f;
    assign {nint_f, frac_f, gp_f, tp_f, rp_f, freeze_f, win_f, step_f, dith_f, split_f, fast_f} = cfg_fb;

    // ---- fb domain ----
    tt_fb u_fb (
        .clk(fb), .rst_n(fb_rst_n), .sign,
        .nint(nint_f), .frac(frac_f), .gain_preset(gp_f), .trim_preset(tp_f),
        .rtrim_preset(rp_f), .off_en(offen_f), .gain_en(gainen_f), .freeze(freeze_f),
        .win(win_f), .step(step_f),
        .mod, .code, .trim, .rtrim, .trim_w(trim_fb), .rtrim_w(rtrim_fb), .gain(gain_fb), .off_done(off_done_fb),
        .cal_fail(cal_fail_fb), .cnt_gray, .conv(conv_fb), .dith(dith_f), .split(split_f),
        .fast(fast_f)
    );
endmodule
