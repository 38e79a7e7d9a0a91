// seq -- start-up and calibration sequencer, ref clock domain.
//
// tanktune architecture, "Logic"; design review DR-4 and DR-14; second plan
// review, case 1.
//   RST    en = 0 (held while rst_n is low)
//   READY  en = 1, wait for the analog `ready` (bias and DTC started)
//   PRESET filter at vmid, pump off, LMS off.  t = 8 (the LMS stopped in fb
//          and its last step through the synchronisers): `cap`, the word,
//          trim and range trim in use are captured (tt_logic) with the N they
//          were running at; t = 10: tt_fb held in reset; t = 12: `sc_start`,
//          the captured word scaled to the N about to run (gain_scale);
//          t = 56 (or once the scaled word is ready, 27 cycles after
//          sc_start): tt_fb released, loading the scaled word and the captured
//          trims as presets; BAND from t = 64
//   BAND   band search and the band's gain (band_search), pump still off
//   TRIM   pump code from the band's gain (pump_trim) [DR-14]
//   CLOSE  preset released and lock detection on (except in calibration):
//          its four windows of errors within 1 ns (2.1 us) show the loop
//          settled; 128 cycles (1.1 us) of settling before the LMS starts
//   LMS    LMS taps on
// A `restart` (a write to channel or band) returns to PRESET from any state
// after READY [DR-4].  So does a lock lost in LMS and not raised again within
// RELOCK_WAIT cycles (8.5 us): a slip or a short disturbance relocks in place,
// a loop whose oscillator has drifted past the control range (temperature,
// vctrl at a rail) searches its band again [DR-4].  And so does a loop that never locks:
// no lock within NOLOCK_WAIT cycles (8.5 us) of closing, outside calibration
// (where lock detection is off), goes back to PRESET for a full search, and
// `retries` counts these returns (saturating at 7; cleared by reset and by a
// write to channel or band) for status [DR-23].  A band chosen wrong (a
// search disturbed, an oscillator that moved while it was counted) is so
// searched again rather than left with lock 0 for ever.  A `cal_req` does the same with `cal_mode` set: the
// loop then runs at the fixed calibration channel (tt_logic), the gain tap
// learns for CAL_LEN cycles in LMS with no lock reported, and the sequencer
// goes back through PRESET to the channel, whose word is the learnt one
// scaled to its LO period.
`timescale 1ns/1ps
module seq #(parameter int CAL_LEN = 8192, parameter int RELOCK_WAIT = 1024,
             parameter int NOLOCK_WAIT = 1024) (
    input  logic       clk,        // ref
    input  logic       rst_n,
    input  logic       ready,      // synchronised
    input  logic       restart,    // pulse
    input  logic       cal_req,    // pulse
    input  logic       bs_done,
    input  logic       pt_done,
    input  logic       sc_done,    // gain_scale's result ready
    input  logic       lock,
    output logic       en,
    output logic       preset,
    output logic       fb_rst_n,   // tt_fb's reset (synchronised into fb by the top)
    output logic       cap,        // pulse: capture the word in use
    output logic       sc_start,   // pulse: scale it to the next N
    output logic       bs_start,
    output logic       pt_start,
    output logic       lms_on,
    output logic       ld_en,
    output logic       cal_mode,
    output logic [2:0] state,
    output logic [2:0] retries     // never-locked returns to PRESET (saturating)
);
    localparam logic [2:0] RST = 3'd0, READY = 3'd1, PRESET = 3'd2, BAND = 3'd3,
                           TRIM = 3'd4, CLOSE = 3'd5, LMS = 3'd6;
    logic [12:0] t;
    logic        was_locked;      // lock seen since the loop closed
    logic [10:0] lost_t;          // cycles since lock was lost
    logic [10:0] nl_t;            // cycles since the loop closed with no lock yet
    logic        nolock;
    // the watchdog: closed (CLOSE or LMS) on a channel, lock never seen since
    assign nolock = nl_t == 11'(NOLOCK_WAIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RST; t <= '0; en <= 1'b0; preset <= 1'b1; fb_rst_n <= 1'b0;
            cap <= 1'b0; sc_start <= 1'b0; bs_start <= 1'b0; pt_start <= 1'b0;
            lms_on <= 1'b0; ld_en <= 1'b0; cal_mode <= 1'b0; was_locked <= 1'b0; lost_t <= '0;
            nl_t <= '0; retries <= '0;
        end else begin
            // t holds in LMS on a channel (nothing times it there: its clock is
            // gated in lock)
            if (state != LMS || cal_mode) t <= t + 13'd1;
            cap <= 1'b0; sc_start <= 1'b0; bs_start <= 1'b0; pt_start <= 1'b0;
            // loss of lock after lock: wait RELOCK_WAIT cycles, then search again
            if (state != LMS && state != CLOSE) begin was_locked <= 1'b0; lost_t <= '0; end
            else if (lock) begin
                // written only when they change: held (clock gated) in lock
                if (!was_locked || lost_t != '0) begin was_locked <= 1'b1; lost_t <= '0; end
            end
            else if (was_locked) lost_t <= lost_t + 11'd1;
            // never locked since closing (lock detection on): count to NOLOCK_WAIT; held
            // at 0 once lock is seen (its clock gated in lock)
            if ((state != LMS && state != CLOSE) || cal_mode || was_locked || lock) begin
                if (nl_t != '0) nl_t <= '0;
            end else nl_t <= nl_t + 11'd1;
            if (restart) retries <= '0;
            else if (nolock && retries != 3'd7) retries <= retries + 3'd1;
            // a calibration request written before `ready` (a host's power-up sequence: reset,
            // channel, calibration request) is kept and served when the sequencer leaves READY
            if (cal_req && (state == RST || state == READY)) cal_mode <= 1'b1;
            if ((restart || cal_req || lost_t == 11'(RELOCK_WAIT) || nolock) && state != RST && state != READY) begin
                state <= PRESET; t <= '0; preset <= 1'b1;
                lms_on <= 1'b0; ld_en <= 1'b0; was_locked <= 1'b0; lost_t <= '0; nl_t <= '0;
                if (cal_req) cal_mode <= 1'b1;
            end else case (state)
            RST:    begin en <= 1'b1; state <= READY; t <= '0; end
            READY:  if (ready) begin state <= PRESET; t <= '0; end
            PRESET: begin
                        if (t == 13'd8)  cap <= 1'b1;
                        if (t == 13'd10) fb_rst_n <= 1'b0;
                        if (t == 13'd12) sc_start <= 1'b1;
                        if (t >= 13'd56 && sc_done) fb_rst_n <= 1'b1;
                        if (t >= 13'd64 && fb_rst_n) begin state <= BAND; t <= '0; bs_start <= 1'b1; end
                    end
            BAND:   if (t > 13'd2 && bs_done) begin state <= TRIM; t <= '0; pt_start <= 1'b1; end
            TRIM:   if (t > 13'd2 && pt_done) begin
                        state <= CLOSE; t <= '0; preset <= 1'b0; ld_en <= !cal_mode;
                    end
            CLOSE:  if (t == 13'd127) begin
                        state <= LMS; t <= '0; lms_on <= 1'b1;
                    end
            LMS:    if (!cal_mode) ;
                    else if (t == 13'(CAL_LEN - 1)) begin  // calibration done: to the channel
                        state <= PRESET; t <= '0; preset <= 1'b1; lms_on <= 1'b0; cal_mode <= 1'b0;
                    end
            default: state <= RST;
            endcase
        end
    end
endmodule
