// divchain_cosim -- the digital half of the carrier-free oscillator and divider chain of the
// settling run (bench/behav/vcodiv.sp, bench/loop_settle.sp); part of bench/behav/settle_cosim.sv,
// which ngspice's d_cosim runs (Icarus).
//
// The analog half integrates the LO phase theta (cycles) from the fitted f(vctrl) and raises
// div where theta crosses `nxt` (the LO cycle that ends the running division) while `arm` is
// high. This module keeps `nxt` and times the pulse, as the transistor counter (pscnt) does:
//
//   hit rises (div seen high)      pulse <= 1 at once, arm <= 0 after T_DISARM (pulse high by then)
//   hit + T_SAMPLE                 mod sampled: nxt <= nxt + 14 + mod   (pscnt: mod taken on q1
//                                  falling, 7 LO periods after div rises, for the division that
//                                  ends at the next div edge; mod = 3 acts as 2)
//   hit + T_SAMPLE + T_REARM       arm <= 1 (nxt has settled, ten LO cycles before the crossing)
//   hit + T_HIGH                   pulse <= 0: div falls (its high time, measured on transistors)
//
// Times in ps from plusargs (+t_sample=... +t_high=...), written by bench/loop_settle.py into the
// run's include from the fit of this corner (t_sample from the counter's design: 7 LO periods
// and 0.2 ns); nxt starts at +nxt0 (the first crossing).
// nxt is 14 bits: 16383 LO cycles, 8.9 us at 1.84 GHz, past any settling run.
`timescale 1ps/1fs
module divchain_cosim (
    input  logic        hit,            // div at the analog side, above vdd/2
    input  logic [1:0]  mod,            // from the accumulator (fb domain)
    output logic        pulse,          // holds div high for its high time
    output logic        arm,            // 1: the next crossing of nxt raises div
    output logic [13:0] nxt             // LO cycle that ends the running division
);
    real t_sample, t_high;
    int  nxt0;
    localparam real T_DISARM = 50.0;    // ps: pulse is fully high 10 ps after hit
    localparam real T_REARM = 100.0;    // ps: nxt's bridges move in 20 ps
    initial begin
        if (!$value$plusargs("t_sample=%f", t_sample)) $fatal(1, "divchain_cosim: +t_sample missing");
        if (!$value$plusargs("t_high=%f", t_high)) $fatal(1, "divchain_cosim: +t_high missing");
        if (!$value$plusargs("nxt0=%d", nxt0)) $fatal(1, "divchain_cosim: +nxt0 missing");
        if (t_high <= T_DISARM || t_sample <= T_DISARM)
            $fatal(1, "divchain_cosim: t_sample %f and t_high %f must exceed %f ps",
                   t_sample, t_high, T_DISARM);
        pulse = 1'b0;
        arm = 1'b1;
        nxt = 14'(nxt0);
    end
    // the pulse and the disarm, scheduled at the hit
    always @(posedge hit) begin
        pulse <= 1'b1;
        arm <= #(T_DISARM) 1'b0;
        pulse <= #(t_high) 1'b0;
    end
    // the reload: mod is read at the sample time, not at the hit
    always @(posedge hit) begin
        #(t_sample);
        nxt <= nxt + 14'd14 + ((mod == 2'd3) ? 14'd2 : 14'(mod));
        #(T_REARM);
        arm <= 1'b1;
    end
endmodule
