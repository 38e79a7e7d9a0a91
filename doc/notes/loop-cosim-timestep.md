# loop: time step collapses near 0.95 us once kit devices are in the loop

**Seen.** The behavioural loop with the drawn filter (loop_behav.py --lpf real,
kit models at tt) was locked (error -2 to -5 ps) and then stopped at
958.069 ns with "Timestep too small ... trouble with node vpre#branch", after
four messages "Instance: aacc Message: XSPICE time is behind vtime" at
954.0-954.4 ns; the last accepted step before the stop was 1e-21 s. It
repeated at the same time in a second run and with `.options minbreak=1e-14`.
The same deck with a 3.9 ps largest step instead of 4 ps ran to 1 us with no
message. In the three drawn-filter runs made afterwards (tt, ss, ff headers,
4 ps) it happened once each, 0.9-1 us into the run; each rerun at 3.88 ps
finished clean. The all-behavioural deck never showed either message.

**Cause (partly understood).** d_cosim cannot step the Icarus simulation back:
the message says ngspice accepted a time point at or before the time the
co-simulation had already reached. What follows is a break point a hair after
an accepted point, and the kit's MOS capacitances cannot be integrated over a
1e-21 s step (an all-behavioural deck solves through it). It depends on where
the time points fall: a 3 % shorter largest step avoids it.
It is not the 1 ps time precision of the module: a copy compiled with
`timescale 1ns/1fs` failed the same way (four messages, stop at 957.08 ns).
Why ngspice accepts a point behind the co-simulation here was not found.
A fifth failure, with the transistor pfd and cp as well, stopped the same way
(trouble with node "up") with no desync message before it. All five stops
fell between 953.8 and 960.0 ns, just after 2^-20 s = 953.67 ns, where the
spacing of double-precision times doubles (to 2.1e-22 s): an observation that
points at time rounding near coincident events, not a proven cause.

**Fix (workaround).** loop_behav.py treats the desync message as a failure,
like a time-step failure, and reruns such a deck once with the largest step
3 % shorter (the failed log is kept as NAME.fail.log); a second failure fails
the bench. The transistor loop (bench/loop.py) needs the same check on its
log: a run with this message has co-simulation results that cannot be
trusted even when it finishes.
