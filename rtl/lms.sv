// lms -- sign-sign LMS of the DTC: offset tap and gain tap, fb clock domain.
//
// tanktune architecture, "Logic"; design review DR-2 (offset tap first),
// DR-3 (residue paired with its own edge), DR-6 (step <= 0.05 %).
//
// Inputs per fb cycle: `sgn`, the sign flop's output for fb edge n (1: ref's
// edge came before fb's, fb late), and `rh`, sign(r - 1/2) of the residue
// whose code delayed that same edge n (tt_fb pairs them).
//
// Offset tap: sums +1/-1 of sgn over windows of 16 cycles; a sum beyond
// +-2 steps `trim` by one against it (trim + 1 makes the flop read 1 less
// often), so the flop's threshold reaches the loop's static phase error
// (pump mismatch, SAFF skew) within 16 windows from any trim and then
// follows it (temperature) one trim step (about 1 ps) at a time.  After four
// reversals of the step direction, or settled windows, the offset is taken
// as converged (`off_done`) and the gain tap starts (at once when the offset
// tap is disabled); the offset tap goes on tracking [DR-2].  With
// no dither on the phase error (an integer channel, no noise) the trim then
// toggles between the two steps around that error every 16 cycles and the
// flop gives both signs in every 64-cycle window of the lock detector; with
// the error outside the trim range the trim sits at its end and the flop
// gives one sign, so "both signs" still means "static error within the
// trim range" [DR-11].  The gain tap sees the toggling as noise: it comes
// at 1/32 of the reference rate, uncorrelated with sign(r - 1/2) on a
// fraction the gain tap learns on (0.05 or more from an integer).
//
// Gain tap: sums sgn XNOR rh as +1/-1 over the 2^(4+win) window, taking the
// first K = 1/4 window samples with rh = 1 and the first K with rh = 0 (no
// decision unless both halves fill), so the sum is the difference of the
// sign's means over the two halves and holds at zero when the flop gives
// one sign (a static error beyond the trim's reach gives no gradient, and
// the word holds instead of walking on the halves' imbalance).  A DTC gain
// too small leaves the edges of large residue (rh = 1) early, so the flop
// reads 0 there: a negative sum raises the word, a positive one lowers it.  The step is 2^step LSB (one LSB is 1/3850 of the nominal gain,
// 0.026 %: the DR-6 rule holds in the steady state, where the direction
// alternates); after three windows in a row the same way it doubles at each
// further window, up to 256 x, and it halves at each reversal (gear shift:
// a walk that overshoots closes in as a binary search).  So a word far off
// (a first calibration from a host preset, a DTC range short of an LO
// period) walks to its value or to saturation in 10-15 windows for any
// distance up to full scale, and settles with the base step.
// The tap holds while `freeze` is 1 (fraction within 0.05 of an integer,
// second plan review case 1): a frozen tap never raises cal_fail.
//
// Running mean: at each window's end where the tap acts, w_avg (1/16 LSB)
// moves a quarter of the way to the word, a mean over about the last four
// windows (a walk's early windows weigh e^-1 per four windows).  When the
// tap stops (gain_en falling: the sequencer leaving LMS for PRESET, where
// the word is captured and carried to the next channel) the word becomes
// that mean, rounded, so the word carried on is not one sample of the
// sign-sign walk's wander (up to +-12 LSB about its mean at ff in
// calibration; doc/notes/logic-channel-dither.md).  It is set with the word
// at reset and at each rtrim step.  A frozen or failed tap keeps its word.
//
// Saturation: a step that would pass 4095 raises `rtrim` by one (DTC LSB
// larger by 1/9 to 4/13, tanktune dtc) and restarts the word at 3839 (4095 -
// 1/16 of full scale, above where the same gain sits at the new trim);
// one below 0 lowers rtrim and restarts at 3072.  The gear keeps its step
// across a restart: each step's direction comes from a fresh window, so a
// restart that lands near the gain closes in by halving, and a range still
// short saturates again within a few windows.  With rtrim already at its
// end (7 upward, 0 downward) the word holds at its limit and `cal_fail` is
// raised (both saturated); it stays until this block's reset (the sequencer
// resets it at every PRESET: tt_logic keeps the sticky copy).
//
// The first learn (`fast` = 1: tt_logic's `learnt` still 0 since the cold
// reset).  Until `conv`, the window is 2^(2+win) (64 fb cycles at win 4,
// K = 16 of each half, or of a split's doublet and return edges) rather
// than 2^(4+win), the gear starts at 256 LSB steps on a learning channel
// and 64 on a split (the reset word, at range trim 7, lies 26 % under to
// 39 % over the DTC's at tt, ss and ff, up to about 600 LSB), and once the
// walk has turned at a small step (a counted reversal) the step stays at
// most twice the base: a short window's noise then reverses the walk rather
// than sending it off again.  A split's window (below) takes K / 4 of each
// (8 edges with a doublet on every other one) while its step is held (16
// LSB or more, below) and the walk has not yet turned (`trn`: no reversal
// since this block's reset): with the word 10-40 % off, each doublet's sign
// carries the whole error, and the walk from the reset word ends within
// about a microsecond rather than 3-5 us (at ss the lock flag can come
// first, and the LO takes the walk up after it).
//
// The mean delay held (`hold`: the first learn until the range trim
// search).  The DTC's code is r g / 16, so its mean is g / 32 codes, and in
// lock the LO takes up any move of the mean (fb stays on ref): a step of s
// LSB moves the LO by s T_LO / (2 g_DTC), g_DTC the DTC's own word, 62 ps
// for a 256 LSB step at ss.  So a step's LSBs go into d_w (1/32 code), which
// is added to every code (g_off: d_w's whole codes with the step's own edge,
// its fraction by a first-order sigma-delta's carry): a downward step of 32
// LSB or more (whole codes) adds its s, an upward one takes s back where d_w
// holds it (a step under 32 LSB moves the mean as it is, half a code at
// most, 3.8 ps at ss; so d_w stays 0 while the tap dithers at its base),
// and the mean stays where
// it was at the lock flag while the word walks fast (a wrong word leaves a
// fractional spur that the LO carries, and on a split each doublet's error;
// the word is right within a few windows).  Once the walk has turned at a
// small step (acc_sh <= 1), d_w is released max(1, floor(g / 1024)) LSB each
// 8 cycles: over 128 edges at most 8 T_LO / 1024 (4.4 ps; 3.8 ps at ss's
// smallest word, 1147), within 10 ppm of 128 reference periods (10.7 ps), so
// the LO moves to the mean's final place within 10 ppm.  The search waits
// until d_w has been 0 for 255 cycles, so the codes are r g / 16 again when
// the trim steps, and the release's last window lies apart from the trim
// step's own move of the LO (the law's error and the DTC's INL over the
// codes each trim uses, up to about 10 ps at ss); conv's reversals count
// only from the release's end (while d_w is released the code carries the
// sigma-delta's pattern, which a fraction of small denominator can meet in
// step: 1830 MHz, 1/4).  d_w is at most 4095 (128 codes with the carry; a
// step past it moves the mean).  On a split a doublet's code carries a
// whole period more (g / 16 codes) on every other edge while doublets fit
// (all residues at range trim 7), so the mean is (r + 1/2) g / 16 and a
// step moves it by s / 16 codes, twice as much: there a step puts 2 s into
// d_w (held from 16 LSB: whole codes), an upward step takes back what d_w
// holds, all of it where that is less than the step (the rest moves the
// mean), and the release, the same in codes, takes twice as long (up to
// about 60 us at ss, from the walk of 1656 down to about 1170).
//
// The pace (`learn`): on a learning channel a step that d_w does not take,
// upward beyond what d_w holds before the search and either way after it
// (the relearn from the predicted word, within about 3 %), is capped at
// 2^cap(g) <= g / 64 (16 LSB for a word of 1024-2047, 32 above): at one
// step a 64-cycle window the mean then moves at most T_LO / 128 (4.4 ps)
// over 128 edges.  On a split the first walk is not capped until it has
// turned (its windows wait for doublets, and a capped walk there left each
// doublet's error, 26 % of a period at ff, in the loop for longer than the
// move it saved); after that an upward step that d_w does not hold is
// capped at g / 128 (half a code of the split's mean, as g / 64 is of a
// learning channel's), and the relearn after the search at g / 64.  A
// split's window also lasts at least 128 fb cycles (64 after the search)
// unless its step is held: doublets fill K = 16 of each in 32 cycles, and
// the steps the mean takes as they are then come at most twice in 128
// edges (the relearn's 32 LSB steps at range trim 0, at residues below
// 0.1 where doublets fit there, about 2.6 ps each at ss).
// Neither rule once `learnt` (base steps).
//
// `conv`, the rule for `learnt`: four reversals of the gain step taken at
// the base step or twice it, counted since the last restart of the word and
// the end of d_w's release, the word off both ends (0, 4095), no cal_fail,
// d_w 0 for 255 cycles, and, in the first learn, the range trim search
// done.  It stays until reset.
//
// Range trim search (first learn only, once): at the first `conv` condition,
// the word g at channel N gives the DTC's LSB (16 T_LO / g).  The DTC's full
// scale goes as 1 / (123 - 12 rtrim) (tanktune dtc: 126 - 12 rtrim mirror
// units, less about 3 for the charge each leg's cascode node takes from the
// ramp at the sink's start), so the word at trim r' is g (41 - 4 r') /
// (41 - 4 r), within 3 % of the DTC's full scale over the kit's corners and
// the specification's ranges.  The search takes the
// lowest r' whose word at 1750 MHz (N_1750 = 14.5833, the lowest channel,
// the largest word) is at most 3968 (4095 less 1/32 of full scale, room for
// the LSB's drift while the tap tracks):
//     g N 256 (41 - 4 r')  <=  3968 N_1750 256 (41 - 4 r)
// the left side as A (41 - 4 r'), A = g x N in 1/256 (13 shift-add cycles),
// stepped down by 4 A per trim; the right side one of eight constants.  The
// word restarts at its predicted value g (41 - 4 r') x round(2^16 / (41 -
// 4 r)) / 2^16 (13 shift-add cycles) and the gear relearns from 32 LSB
// steps (a short walk); `conv` then follows from four more reversals.
// Adders and shifts only, no divider; about 35 fb cycles, the tap held.
// On a split the step waits, at most 4096 fb cycles, until the residue is
// below 1/8 (accum's `rlow`): near an integer the residue crawls, so the
// predicted word's error (1.5 % over the relearnt word at ss) acts on the
// codes of one residue for microseconds; at residues near 1 it moved the LO
// by 11-12.5 ps (1799.965 and 1800.05 MHz at ss), and at small residues
// the doublets that fit at the new trim let the relearn start at once.
//
// Near-integer learning (`split` = 1: a channel within 0.05 of an integer
// while `learnt` is 0).  accum moves whole LO periods between divider and
// DTC on isolated edges (accum, "Period doublets"); only those edges are
// samples (`rv`), `rh` telling a period added (1) from one taken (0), and a
// window ends when both halves hold K samples, and not before the cycles
// of "The pace" (no decision until both halves fill: on a channel whose
// residue never reaches the DTC's ends the word holds).  At `conv` the word
// becomes its running mean and the tap freezes (`freeze` applies again): the channel is then served as any
// frozen channel.
//
// Trims to the pins: `trim` and `rtrim` are copies of the working registers
// `trim_w` and `rtrim_w`, taken one edge later.  A word that restarts with a
// trim step (the search's apply, a saturation) reaches the code one edge
// after the edge that loads it (accum forms each code a cycle ahead), so the
// rtrim pin follows on that edge and no DTC edge runs the old word's code at
// the new trim (at the search's step from 7 to 0 at ss, one edge about 380
// ps off: a spike that the LO's 10 ppm windows read as 6 ps).  The copies
// reset to the cold reset's presets (trim 8, range trim 7), not to the
// presets' inputs: a flop with a constant reset gives its output sooner
// than one loaded from an input (the fast corner's fb-to-pin budget, 1.5 ns
// with the clock tree, was met by 2 ps and missed by 2 ps with the loaded
// kind); while tt_fb is held in reset at PRESET the pins read 8 and 7 and
// take the base trims on the first fb edge after it, before the band search.
// The copies drive only the pins; the logic here and the ref domain's status
// read the working registers, so the fb-to-mod budget (settled 1.5 ns after
// fb at the pin, clock tree included) carries no wire across the block.
`timescale 1ns/1ps

module lms (
    input  logic        clk,         // fb, rising edge
    input  logic        rst_n,       // asynchronous, active low: loads the presets
    input  logic        sgn,         // sign of fb edge n (1: fb late)
    input  logic        rh,          // sign(r - 1/2) of the residue of edge n (split: period added)
    input  logic        rv,          // edge n is a sample (always 1 unless split)
    input  logic        rlow = 1'b1, // the residue is below 1/8 (accum; a split's trim step waits for it)
    input  logic        off_en,      // offset tap enable
    input  logic        gain_en,     // gain tap enable (acts after off_done)
    input  logic        freeze,      // 1: gain tap held (near-integer channel)
    input  logic        fast,        // 1: first learn since the cold reset
    input  logic        split,       // 1: near-integer learning (period doublets)
    input  logic [20:0] n,           // the channel's N, 1/65536 (trim search)
    input  logic [2:0]  win,         // window 2^(4+win) fb cycles
    input  logic [1:0]  step,        // gain step 2^step word LSBs
    input  logic [11:0] gain_preset, // word at reset, 1/16 code per LO period
    input  logic [3:0]  trim_preset,
    input  logic [2:0]  rtrim_preset,
    output logic [11:0] gain,        // gain word to accum
    output logic [3:0]  trim,        // sign flop offset trim (the pins' copy, see below)
    output logic [2:0]  rtrim,       // DTC range trim (the pins' copy)
    output logic [3:0]  trim_w,      // the same trims, the copy this block's logic and the
    output logic [2:0]  rtrim_w,     //   status read
    output logic        off_done,    // offset tap converged
    output logic        cal_fail,    // word and rtrim both saturated
    output logic        conv,        // the gain tap converged (the rule above)
    // the word's next value, announced in the cycle before the edge that loads it, for accum's
    // product one edge ahead (accum, "Pipeline"): the kind of change and its operands, from this
    // block's registers only
    output logic        g_alt,       // the next word is g_altv (a running mean, or the trim search's)
    output logic [11:0] g_altv,
    output logic        g_cst,       // the next word is a restart or limit constant, g_ck:
    output logic [1:0]  g_ck,        //   0: 0, 1: 3072, 2: 3839, 3: 4095
    output logic        g_up,        // a tap acts upward: gain + 2^g_shu, unless g_alt or g_cst
    output logic        g_dn,        // a tap acts downward: gain - 2^g_sh, unless g_alt or g_cst
    output logic [3:0]  g_sh,        // a downward step's shift, step + the gear's (a register; or less: "The pace")
    output logic [3:0]  g_shu,       // an upward step's shift (likewise)
    output logic [7:0]  g_off        // codes added to every code: the mean delay held (the same)
);

    logic [10:0] cnt;                // cycle count in the window
    logic signed [11:0] s_gain;      // sum of +-1 (sgn xnor rh), K samples of each rh
    logic [9:0]  k1, k0;             // samples taken with rh = 1 / rh = 0 in the window
    logic [9:0]  kq;                 // K, a quarter of the window (kq_w registered)
    logic [2:0]  rev;                // reversals of the offset step
    logic        last_up;            // direction of the last offset step
    logic        last_valid;
    logic        wend;
    logic [12:0] up_w, dn_w;         // word after a step up / down (13 bits)
    logic [12:0] up_lim;             // the word's top
    logic [11:0] stepv;              // a downward step, 2^g_sh, registered: see below
    logic [3:0]  acc_sh;             // step shift of the gain tap's run, 0..8
    logic [11:0] stepv_u;            // an upward step, 2^g_shu (registered with it)
    logic [11:0] d_w;                // the mean delay held, 1/32 code (word LSBs)
    logic [4:0]  d_sd;               // its fraction's first-order sigma-delta (g_off's carry)
    logic [2:0]  bl_cnt;             // its release: max(1, g / 1024) word LSBs each 8 cycles
    logic [7:0]  d_q;                // cycles since d_w last held anything (to 255)
    logic        hold;               // the first learn until the range trim search: steps held
    logic        up_cap;             // the upward step in force is capped (registered)
    logic        trn;                // the walk has turned (a reversal since reset)
    logic [3:0]  capu;               // an upward step's cap, 2^capu: g / 128 on a split's held walk
    logic [4:0]  hs_n, hs_dn, hs_up; // a step's amount in d_w, 2^hs: twice the step on a split
    logic        held_w;             // a split's step in force is held (its short windows)
    logic        held_q;             // held_w, registered (see stepv below)
    logic [9:0]  kq_n;               // K of the window length in force
    logic [9:0]  kq_w;               // K in force: a quarter of kq_n while a split's held walk
                                     // has not turned; kq is it registered (see stepv below)
    logic        ts_go_q;            // the trim step may apply (a split: at rlow; registered)
    logic        up_abs;             // the upward step in force is taken from d_w (registered)
    logic [4:0]  sh_n;               // step + acc_sh
    logic [3:0]  capsh;              // 2^capsh <= gain / 64
    logic        absorb;             // d_w holds the upward step's codes
    logic [3:0]  acc_b;              // the gear's step in force for this window's direction
    logic [11:0] d_b;                // d_w less this edge's release
    logic [7:0]  j_dn, j_up;         // a held step in whole codes, 2^(g_sh - 5), 2^(g_shu - 5)
    logic [8:0]  w_dn, w_up;         // d_w's whole codes with a downward step held, an upward one given
    logic [7:0]  wi_dn, wi_up;       // the same, saturated (127, 0)
    logic [12:0] d_dn, d_up;         // d_b with a downward step held, less an upward one given
    logic [11:0] dw_0, dw_dn, dw_up; // d_w's next value: no tap, a downward tap, an upward tap
    logic [7:0]  of_0, of_dn, of_up; // g_off's next value for each
    logic [1:0]  d_rel;              // LSBs released this edge
    logic [1:0]  d_rk;               // LSBs released each 8 cycles, max(1, g / 1024)
    logic        cap_up, cap_dn;     // a step this way would be capped now
    logic        dn_cap;             // the downward step in force is capped (registered)
    logic [5:0]  d_sdn;              // the sigma-delta's next sum, its carry at bit 5
    logic        a_stop, a_conv, a_ts, t_act, t_neg, t_sat;   // the word's next value (below)
    logic [1:0]  run;                // windows in a row the same way, saturating at 3
    logic        g_last_up;          // direction of the last gain step
    logic [2:0]  g_rev;              // reversals at the base step since the word's restart
    logic [15:0] w_avg;              // the word's running mean, 1/16 LSB (12.4)
    logic signed [17:0] w_d;         // word - mean, 1/16 LSB
    logic        gain_en_q;          // gain_en at the last edge
    logic        tap_on;             // the gain tap acts at this window's end
    logic        frz;                // the tap held: freeze, except while a split learns
    logic        learn;              // before conv in the first learn: short windows
    logic [2:0]  win_e;              // the window in use
    logic        conv_ok;            // conv's condition, the trim search aside
    logic [3:0]  tcnt;               // tracking window, 16 cycles
    logic signed [5:0] s_trk;        // sum of +-1 sgn over the tracking window
    // range trim search
    logic [2:0]  ts_st;              // 0 idle, 1 A = g N, 2 scan r', 3 word at r', 4 apply (a split: at rlow)
    logic        ts_done;            // the search ran (once a cold start)
    logic [3:0]  ti;                 // bit index of the shift-adds
    logic [11:0] g_s;                // the word the search started from
    logic [24:0] ta;                 // A = g x N in 1/256
    logic [30:0] tl;                 // A (41 - 4 r')
    logic [17:0] tg;                 // g (41 - 4 r')
    logic [29:0] tp;                 // g (41 - 4 r') round(2^16 / (41 - 4 r))
    logic [2:0]  tr;                 // r' under test
    logic [30:0] tk;                 // 3968 N_1750 256 (41 - 4 r), r the trim now
    logic [12:0] trc;                // round(2^16 / (41 - 4 r))
    logic [12:0] n8;                 // N in 1/256
    logic [13:0] g_new;              // the predicted word, 14 bits before saturation
    logic [13:0] g_nq;               // g_new registered as the search enters its last state
    logic [11:0] w_rnd;              // the running mean rounded to the word, 12'((w_avg + 8) >> 4),
                                     // kept with w_avg (a register, so that the word's next value
                                     // is known early: accum's product)
    // the word that a mean of w_avg gives: the same rounding everywhere
    function automatic logic [11:0] rnd(input logic [15:0] w);
        logic [15:0] t;
        t = w + 16'd8;
        rnd = t[15:4];
    endfunction
    logic [15:0] w_tap;              // w_avg after a tap's update

    assign learn = fast && !conv;
    // the first learn's window: a quarter (K = 2^win)
    assign win_e = !learn ? win : (win >= 3'd2) ? win - 3'd2 : 3'd0;
    // a split's window: both halves full, and at least 128 cycles (64 after the search) unless
    // its step is held; K / 4 while the held walk has not turned (the header, "The pace")
    assign wend  = split && !conv ? (k1 == kq && k0 == kq &&
                                     (held_q || (hold ? cnt[10:7] != 4'd0 : cnt[10:6] != 5'd0)))
                                  : (cnt == 11'((1 << (4 + win_e)) - 1));
    assign held_w = split && hold && hs_n >= 5'd5;
    assign kq_n  = 10'((1 << (4 + win_e)) >> 2);
    assign kq_w  = (held_w && !trn && kq_n >= 10'd4) ? kq_n >> 2 : kq_n;
    assign up_w  = {1'b0, gain} + {1'b0, stepv_u};
    // the word's top: 4095, or 3968 while a split learns (a doublet needs
    // codes to spare: gain / 16 codes of period and the residue's own)
    assign up_lim = (split && !conv) ? 13'd3968 : 13'd4095;
    assign dn_w  = {1'b0, gain} - {1'b0, stepv};
    assign frz   = freeze && !(split && !conv);
    assign tap_on = gain_en && (off_done || !off_en) && !frz && !cal_fail && ts_st == 3'd0;
    assign w_d    = $signed({2'b0, gain, 4'b0}) - $signed({2'b0, w_avg});
    assign conv_ok = g_rev >= 3'd4 && gain != 12'd0 && gain != 12'd4095 && !cal_fail && d_q == 8'd255;
    assign n8    = n[20:8];
    assign g_new = 14'((tp + 30'd32768) >> 16);
    assign w_tap = 16'($signed({2'b0, w_avg}) + (w_d >>> 2));

    // the mean delay held and the pace (see the header): a step of 32 LSB or more (16 on a
    // split, twice its amount) goes into or out of d_w before the range trim search (a split's
    // upward step takes what d_w holds, up to the step); a step that d_w does not take is capped
    // at 2^capsh (a split's: 2^capu); d_w is released max(1, g / 1024) LSB each 8 cycles
    assign hold   = learn && !ts_done;
    assign sh_n   = 5'(step) + 5'(acc_sh);
    assign hs_n   = sh_n + {4'd0, split};
    assign hs_dn  = {1'b0, g_sh} + {4'd0, split};
    assign hs_up  = {1'b0, g_shu} + {4'd0, split};
    assign absorb = hs_n >= 5'd5 && (split ? d_w != 12'd0 : {1'b0, d_w} >= (13'd1 << hs_n));
    always_comb begin
        capsh = 4'd0;
        for (int i = 7; i < 12; i++) if (gain[i]) capsh = 4'(i - 6);
    end
    assign cap_dn = learn && ts_done && sh_n > {1'b0, capsh};
    assign capu   = (split && hold && capsh != 4'd0) ? capsh - 4'd1 : capsh;
    assign cap_up = learn && (ts_done || (!split && !absorb) || (split && trn && !absorb))
                    && sh_n > {1'b0, capu};
    assign acc_b  = (t_neg && up_cap) ? ((g_shu > 4'(step)) ? g_shu - 4'(step) : 4'd0)
                  : (!t_neg && dn_cap) ? ((g_sh > 4'(step)) ? g_sh - 4'(step) : 4'd0) : acc_sh;
    // released once the walk has turned at a small step (acc_sh <= 1), never during the walk
    assign d_rk   = (gain[11:10] == 2'd0) ? 2'd1 : gain[11:10];
    assign d_rel  = (bl_cnt == 3'd7 && acc_sh <= 4'd1) ? ((d_w < {10'd0, d_rk}) ? d_w[1:0] : d_rk) : 2'd0;
    assign d_sdn  = {1'b0, d_sd} + {1'b0, d_w[4:0]};
    // d_w's and g_off's next values for each outcome of this window, from registers only, so
    // that the tap's late decision (t_act, t_neg) only chooses among them (g_off's own edge is
    // the word's: accum forms each code a cycle ahead with the announced word).  A step that
    // saturates the word moves d_w all the same (from reset the held walk stays between about
    // 1100 and 2300, far from both ends).
    // Held steps are whole codes (32 LSB or more; 16 on a split, doubled), so a tap changes only d_w's whole part;
    // g_off's candidates leave out this edge's release (a few LSB, taken on the next edge).
    assign d_b    = d_w - {10'd0, d_rel};
    assign j_dn   = (hold && hs_dn >= 5'd5) ? 8'd1 << (hs_dn - 5'd5) : 8'd0;
    assign j_up   = up_abs ? 8'd1 << (hs_up - 5'd5) : 8'd0;
    assign w_dn   = {2'b0, d_w[11:5]} + {1'b0, j_dn};
    assign w_up   = {2'b0, d_w[11:5]} - {1'b0, j_up};
    assign wi_dn  = (w_dn > 9'd127) ? 8'd127 : w_dn[7:0];
    assign wi_up  = w_up[8] ? 8'd0 : w_up[7:0];
    assign d_dn   = {1'b0, d_b} + {1'b0, j_dn[6:0], 5'd0};
    assign dw_0   = d_b;
    assign dw_dn  = d_dn[12] ? 12'd4095 : d_dn[11:0];
    assign d_up   = {1'b0, d_b} - {1'b0, j_up[6:0], 5'd0};
    assign dw_up  = d_up[12] ? 12'd0 : d_up[11:0];
    assign of_0   = {1'b0, d_w[11:5]} + {7'd0, d_sdn[5]};
    assign of_dn  = wi_dn + {7'd0, d_sdn[5]};
    assign of_up  = wi_up + {7'd0, d_sdn[5]};

    // The word's next value, in the order of the block below (a later assignment wins): the
    // tap stopping (its mean), a window's step or restart, a split's conv (its mean), the trim
    // search's apply (its word).  Nothing else moves the word outside reset.
    assign a_stop = gain_en_q && !gain_en && !frz && !cal_fail;
    assign a_conv = !conv && conv_ok && gain_en && ts_st == 3'd0 && !(fast && !ts_done) && split;
    assign a_ts   = gain_en && ts_st == 3'd4 && tr != rtrim_w && ts_go_q;
    assign t_act  = !(gain_en_q && !gain_en) && wend && ts_st == 3'd0
                    && tap_on && s_gain != 0 && k1 == kq && k0 == kq;
    assign t_neg  = s_gain < 0;
    assign t_sat  = t_neg ? (up_w > up_lim) : dn_w[12];
    assign g_alt  = a_stop || a_conv || a_ts;
    // (the value chosen by registers alone, the search's state and gain_en from its
    // synchroniser: g_alt says whether it is taken; the search's word only while the LMS runs,
    // so that a stop in the search's last state takes the running mean, as a_stop loads it)
    assign g_altv = (ts_st == 3'd4 && gain_en) ? ((g_nq > 14'd4095) ? 12'd4095 : g_nq[11:0]) : w_rnd;
    assign g_cst  = !g_alt && t_act && t_sat;
    assign g_ck   = t_neg ? ((rtrim_w != 3'd7) ? 2'd2 : 2'd3) : ((rtrim_w != 3'd0) ? 2'd1 : 2'd0);
    // g_up, g_dn: a tap acts upward or downward (the step's word, unless g_alt or g_cst says
    // otherwise: accum gives those priority)
    assign g_up   = t_act && t_neg;
    assign g_dn   = t_act && !t_neg;
    // The step 2^(step + acc_sh) and its shift are registers loaded on every edge (no reset):
    // acc_sh changes only at a window's end or the trim search's apply, each of which restarts
    // the window, and a tap acts only at a window's end, 8 or more edges later, so at every
    // tap the registers hold the step of the acc_sh then in force (a shorter path to the
    // word and to accum's product than the sum and shift in the same cycle).  K and the held
    // flag of a split's window likewise (they follow acc_sh, hold and trn, which change only
    // where a window restarts, and a window needs K samples of each half, 2 edges at least);
    // and the trim step's go (rlow or 4096 cycles waited, read in the search's last state)
    always_ff @(posedge clk) begin
        kq      <= kq_w;
        held_q  <= held_w;
        ts_go_q <= !split || rlow || (ts_st == 3'd4 && tp[12]);
        stepv   <= 12'(1) << (cap_dn ? capsh : 4'(sh_n));
        g_sh    <= cap_dn ? capsh : 4'(sh_n);
        dn_cap  <= cap_dn;
        up_cap  <= cap_up;
        up_abs  <= hold && absorb;
        stepv_u <= 12'(1) << (cap_up ? capu : 4'(sh_n));
        g_shu   <= cap_up ? capu : 4'(sh_n);
    end
    always_comb case (rtrim_w)
        3'd0: begin tk = 31'd607368533; trc = 13'd1598; end
        3'd1: begin tk = 31'd548113067; trc = 13'd1771; end
        3'd2: begin tk = 31'd488857600; trc = 13'd1986; end
        3'd3: begin tk = 31'd429602133; trc = 13'd2260; end
        3'd4: begin tk = 31'd370346667; trc = 13'd2621; end
        3'd5: begin tk = 31'd311091200; trc = 13'd3121; end
        3'd6: begin tk = 31'd251835733; trc = 13'd3855; end
        default: begin tk = 31'd192580267; trc = 13'd5041; end
    endcase

    // the pins' copies of the trims, one edge after the working registers (see the header)
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin trim <= 4'd8; rtrim <= 3'd7; end
        else        begin trim <= trim_w; rtrim <= rtrim_w; end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt        <= '0;
            s_gain     <= '0;
            k1         <= '0;
            k0         <= '0;
            rev        <= '0;
            last_up    <= 1'b0;
            last_valid <= 1'b0;
            off_done   <= 1'b0;
            cal_fail   <= 1'b0;
            conv       <= 1'b0;
            gain       <= gain_preset;
            trim_w     <= trim_preset;
            rtrim_w    <= rtrim_preset;
            // a first learn starts at 256 LSB steps on a learning channel (the mean held: an
            // upward step d_w cannot give within the pace's cap), at 64 on a split
            acc_sh     <= !fast ? 4'd0 : split ? 4'd6 : 4'd8;
            d_w        <= '0;
            d_q        <= 8'd255;
            d_sd       <= '0;
            g_off      <= '0;
            bl_cnt     <= '0;
            run        <= '0;
            g_last_up  <= 1'b0;
            g_rev      <= '0;
            trn        <= 1'b0;
            w_avg      <= {gain_preset, 4'b0};
            w_rnd      <= gain_preset;
            g_nq       <= '0;
            gain_en_q  <= 1'b0;
            tcnt       <= '0;
            s_trk      <= '0;
            ts_st      <= '0;
            ts_done    <= 1'b0;
            ti         <= '0;
            g_s        <= '0;
            ta         <= '0;
            tl         <= '0;
            tg         <= '0;
            tp         <= '0;
            tr         <= '0;
        end else begin
            cnt <= wend ? '0 : (cnt == 11'd2047) ? cnt : cnt + 11'd1;
            gain_en_q <= gain_en;
            // the mean held: d_w's whole codes with this edge's step (so that the code moves
            // with the word on the same edge), its fraction by the sigma-delta's carry
            bl_cnt <= bl_cnt + 3'd1;
            d_q    <= (d_w != 12'd0) ? 8'd0 : (d_q != 8'd255) ? d_q + 8'd1 : d_q;
            d_sd   <= d_sdn[4:0];
            d_w    <= !t_act ? dw_0 : t_neg ? dw_up : dw_dn;
            g_off  <= !t_act ? of_0 : t_neg ? of_up : of_dn;
            // offset tap: 16-cycle windows, from the start
            tcnt <= tcnt + 4'd1;
            if (tcnt == 4'd15) begin
                s_trk <= '0;
                if (off_en) begin
                    if (s_trk > 6'sd2 && trim_w != 4'd15) begin
                        trim_w <= trim_w + 4'd1;
                        if (!off_done && last_valid && !last_up) rev <= rev + 3'd1;
                        last_up <= 1'b1; last_valid <= 1'b1;
                    end else if (s_trk < -6'sd2 && trim_w != 4'd0) begin
                        trim_w <= trim_w - 4'd1;
                        if (!off_done && last_valid && last_up) rev <= rev + 3'd1;
                        last_up <= 1'b0; last_valid <= 1'b1;
                    end else if (!off_done) begin
                        // a balanced window, or one against a trim at its end,
                        // counts as settled: the gain tap must not wait on a
                        // trim that cannot move further
                        rev <= rev + 3'd1;
                    end
                    if (rev >= 3'd4) off_done <= 1'b1;
                end
            end else s_trk <= s_trk + (sgn ? 6'sd1 : -6'sd1);
            if (gain_en_q && !gain_en) begin
                // the tap stopped (the sequencer leaving LMS): the word carried on is its
                // running mean over the last windows, not one sample of the walk
                if (!frz && !cal_fail) gain <= w_rnd;
            end else if (wend && ts_st == 3'd0) begin
                s_gain <= '0; k1 <= '0; k0 <= '0;
                // running mean, a time constant of four windows
                if (tap_on) begin w_avg <= w_tap; w_rnd <= rnd(w_tap); end
                // gain tap
                if (tap_on && s_gain != 0 && k1 == kq && k0 == kq) begin
                    // gear shift: the step doubles at each window after three the same
                    // way and halves at each reversal
                    if (g_last_up == (s_gain < 0) && run != 2'd0) begin
                        // (in the first learn, once the walk has turned at a small step,
                        // the step stays at most twice the base: noise, not distance; a
                        // capped step stays at its cap)
                        if (run == 2'd3) begin
                            if (acc_b != 4'd8 && !(t_neg ? up_cap : dn_cap) && !(learn && g_rev != 3'd0 && acc_b >= 4'd1))
                                acc_sh <= acc_b + 4'd1;
                            else acc_sh <= acc_b;
                        end else begin
                            run <= run + 2'd1;
                            acc_sh <= acc_b;
                        end
                    end else begin
                        run <= 2'd1;
                        if (run != 2'd0) trn <= 1'b1;
                        acc_sh <= (acc_b != 4'd0) ? acc_b - 4'd1 : 4'd0;
                        // a reversal at the base step or twice it counts for conv
                        if (run != 2'd0 && acc_b <= 4'd1 && g_rev != 3'd7) g_rev <= g_rev + 3'd1;
                    end
                    g_last_up <= (s_gain < 0);
                    if (s_gain < 0) begin           // gain too small
                        if (up_w > up_lim) begin
                            if (rtrim_w != 3'd7) begin rtrim_w <= rtrim_w + 3'd1; gain <= 12'd3839; w_avg <= {12'd3839, 4'b0}; w_rnd <= 12'd3839; g_rev <= '0; end
                            else begin gain <= 12'd4095; cal_fail <= 1'b1; end
                        end else gain <= up_w[11:0];
                    end else begin                  // gain too large
                        if (dn_w[12]) begin
                            if (rtrim_w != 3'd0) begin rtrim_w <= rtrim_w - 3'd1; gain <= 12'd3072; w_avg <= {12'd3072, 4'b0}; w_rnd <= 12'd3072; g_rev <= '0; end
                            else begin gain <= 12'd0; cal_fail <= 1'b1; end
                        end else gain <= dn_w[11:0];
                    end
                end
            end else if (rv) begin
                // the first K samples of each residue half only: the sum is then
                // sum(sgn | rh = 1) - sum(sgn | rh = 0) over equal counts, free of the
                // sign's mean (an offset the trim cannot reach) times the halves'
                // imbalance (a fraction that puts 40 % of residues above 1/2)
                if (rh && k1 != kq) begin
                    k1 <= k1 + 10'd1; s_gain <= s_gain + (sgn ? 12'sd1 : -12'sd1);
                end else if (!rh && k0 != kq) begin
                    k0 <= k0 + 10'd1; s_gain <= s_gain + (sgn ? -12'sd1 : 12'sd1);
                end
            end
            // conv's reversals are counted from the release's end: while d_w is released the
            // code carries its sigma-delta's pattern, which a fraction of small denominator can
            // meet in step (1830 MHz, 1/4), so the reversals then do not say the word is right
            if (d_w != 12'd0) g_rev <= '0;
            // (after the tap, so that these win in the same cycle) convergence; the first learn runs the range trim search first
            if (!conv && conv_ok && gain_en && ts_st == 3'd0) begin
                if (fast && !ts_done) begin
                    ts_st <= 3'd1; ti <= 4'd13; ta <= '0; g_s <= gain;
                end else begin
                    conv <= 1'b1;
                    // a new window at the length that follows
                    cnt <= '0; s_gain <= '0; k1 <= '0; k0 <= '0;
                    // a split's word is frozen from here: its running mean
                    if (split) gain <= w_rnd;
                end
            end
            if (!gain_en) ts_st <= 3'd0;      // the LMS stopped: the search is dropped
            else case (ts_st)
                3'd1: if (ti != 4'd0) begin  // A = g x N, N's bits MSB first
                          ta <= (ta << 1) + (n8[ti - 4'd1] ? 25'(g_s) : 25'd0);
                          ti <= ti - 4'd1;
                      end else begin
                          tl <= (31'(ta) << 5) + (31'(ta) << 3) + 31'(ta);
                          tg <= (18'(g_s) << 5) + (18'(g_s) << 3) + 18'(g_s);
                          tr <= 3'd0; ts_st <= 3'd2;
                      end
                3'd2: if (tl <= tk || tr == 3'd7) begin
                          tp <= '0; ti <= 4'd13; ts_st <= 3'd3;
                      end else begin
                          tl <= tl - (31'(ta) << 2);
                          tg <= tg - (18'(g_s) << 2);
                          tr <= tr + 3'd1;
                      end
                3'd3: if (ti != 4'd0) begin  // g (41 - 4 r') x round(2^16 / (41 - 4 r))
                          tp <= (tp << 1) + (trc[ti - 4'd1] ? 30'(tg) : 30'd0);
                          ti <= ti - 4'd1;
                      end else begin ts_st <= 3'd4; g_nq <= g_new; tp <= '0; end
                3'd4: if (!ts_go_q) tp <= tp + 30'd1; else begin
                          ts_st <= 3'd0; ts_done <= 1'b1;
                          if (tr != rtrim_w) begin
                              rtrim_w <= tr;
                              gain  <= (g_nq > 14'd4095) ? 12'd4095 : g_nq[11:0];
                              w_avg <= (g_nq > 14'd4095) ? 16'hFFF0 : {g_nq[11:0], 4'b0};
                              w_rnd <= (g_nq > 14'd4095) ? 12'd4095 : g_nq[11:0];
                              acc_sh <= 4'd5; run <= '0; g_rev <= '0;
                              cnt <= '0; s_gain <= '0; k1 <= '0; k0 <= '0;
                          end
                      end
                default: ;
            endcase
        end
    end

endmodule
