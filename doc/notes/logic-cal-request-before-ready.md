# Logic: a calibration request written before `ready` was dropped

**Seen.** Issue 13's merge (the logic, the models with the tail's start in `ready`, the top):
the logic bench's case cal_integer (host preset 1 % off, a calibration request at reference
cycle 300, then 1800 MHz) read the word 27-36 LSB off the least-squares word at every parameter
file (python3 bench/logic.py on the merged tree before f23a54c: 3662 against 3635.5 at tt), against 7.

**Cause.** `ready` now waits for the oscillator tail's start (the logic saw it at cycle 485),
and `rtl/seq.sv` took `cal_req` only outside RST and READY: the request at cycle 300 fell in
READY and was lost, so the channel ran on the host's preset, scaled. A host that resets, writes
a channel and asks for a calibration at once would meet the same.

**Fix.** seq keeps a request that comes in RST or READY (`cal_mode` set there) and serves it when
it leaves READY (f23a54c). With the parameters of b0d2633 cal_integer passes at tt and ff and
reads 7.8 LSB off at ss (a listed miss).
