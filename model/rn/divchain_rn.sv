// divchain_rn: oscillator -> /2 (the LO) -> 2/3 prescaler and counter: N = 14 + mod LO cycles
// a divider period, mod sampled DIV_MOD_SAMPLE_S after the divider edge and setting the period
// that edge starts (as the counter reloads). The oscillator's phase ph (its cycles since the last
// divider edge) is a real, advanced at a fixed step h tied to the filter's and brought exactly to
// the edge: the next edge is at t + (2N - ph) / f when that is within the step. Output edge
// DIV_DELAY_S after the phase crossing, high for DIV_HIGH_S. A step ends at the edge when the
// frequency at its start reaches it within the step; where the frequency rose during the step and
// the phase passed the edge, the edge comes at the step's end, the excess phase kept (late by
// the excess over f, a few fs), never by a negative delay.
// Assertion, printed once at the start of an episode (consecutive sampled periods that fail):
//   divchain.mod_range  mod outside 0..2 (or X) when sampled: the counter's ratio 14..16 only
`timescale 1fs/1fs
module divchain_rn import tt_params::*; #(parameter int NSTEP = 16) (
  input  real        f_vco,
  input  logic [1:0] mod,
  input  logic       bias_ok,
  output logic       div
);
  localparam real H_S = 1.0 / (REF_HZ * NSTEP);  // fixed step, s
  int n_viol = 0;                                 // episodes
  bit bad_mod = 1'b0;
  real ph, t_edge, rem, dt;
  int  nlo;       // LO cycles of the running period (14 until sampled)
  bit  sampled;
  longint lo_cnt = 0;   // LO cycles (half the oscillator's) at the last phase crossing, and
  real    t_cross = 0;  //   that crossing's time in s: the LO's own phase, read by the benches
  event tick;
  initial begin
    div = 1'b0;
    forever begin
      if (!bias_ok || f_vco <= 0.0) begin
        @(posedge bias_ok or f_vco);
        ph = 0.0; t_edge = $realtime * 1e-15; sampled = 1'b0; nlo = 14;
      end else begin
        if (!sampled && ($realtime * 1e-15 - t_edge) >= DIV_MOD_SAMPLE_S - 1e-15) begin
          if ($isunknown(mod) || mod > 2'd2) begin
            if (!bad_mod) begin
              n_viol++;
              $display("ASSERT divchain.mod_range: mod %0d outside 0-2 at %.3f us", mod, $realtime * 1e-9);
            end
            bad_mod = 1'b1;
          end else bad_mod = 1'b0;
          nlo = 14 + int'(mod); sampled = 1'b1;
        end
        rem = 2.0 * nlo - ph;                       // oscillator cycles to the edge
        if (sampled && rem < 0.0) begin
          // the phase ran past the edge in the last fixed step: the step was judged at the
          // frequency before it, the phase advanced at the one after it, and the frequency rose
          // in between (by |rem| cycles, a few fs). The edge now, the excess carried into the
          // next period; a delay of rem / f_vco would be negative (Verilator: "Missed a time slot")
          ph = -rem; t_edge = $realtime * 1e-15; sampled = 1'b0;
          lo_cnt += nlo; t_cross = t_edge - (-rem) / f_vco; ->tick;
          continue;
        end
        dt = rem / f_vco;
        if (!sampled) dt = (dt < t_edge + DIV_MOD_SAMPLE_S - $realtime * 1e-15) ? dt
                          : t_edge + DIV_MOD_SAMPLE_S - $realtime * 1e-15 + 1e-15;
        if (sampled && dt <= H_S) begin
          #(dt * 1e15);
          ph = 0.0; t_edge = $realtime * 1e-15; sampled = 1'b0;
          lo_cnt += nlo; t_cross = t_edge; ->tick;
        end else begin
          if (dt > H_S) dt = H_S;
          #(dt * 1e15);
          ph += f_vco * dt;
        end
      end
    end
  end
  always @(tick) begin
    #(DIV_DELAY_S * 1e15) div = 1'b1;
    #(DIV_HIGH_S * 1e15) div = 1'b0;
  end
endmodule
