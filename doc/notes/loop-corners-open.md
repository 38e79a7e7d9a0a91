# Transistor loop at ss and ff: not brought up yet

**Seen.** In the stock-ngspice runs of `signoff sim signoff/tanktune.toml loop --corner tt,ss,ff`
of this session, the band preset failed at ss in bands 7–15 (the LO edge measure ran out of its
window: "t2 out of interval") and stalled at ff in bands 0 and 15, whose operating point (ngspice's
transient fallback) was still running after ten minutes of CPU.

**Cause.** At ss the low bands' LO, about 1.67 GHz, and a slower start-up left fewer than 17 LO
edges in a window sized for 1.70 GHz after 10 ns. At ff the cause of the stall is not found: the
whole deck's operating point needs the transient fallback at every corner (Newton, gmin and source
stepping fail), and in those two bands it crawls.

**Fix so far.** The window now starts at 12 ns and reaches LO periods down to 1.4 GHz. With the
wider window the band preset at ss got through in the last CI-form run of the previous session, and
the operating-point run of the closed loop then stalled (over 7 minutes of CPU where tt takes
seconds). The wall-clock bounds that stopped a stalled run (300, 600 and 4500 s) are gone [design
review DR-19]: they failed every band when the machine was busy. A run now ends at its simulated stop
time (the operating point's transient fallback at 10 us of simulated time) or by ngspice's own
limits, so at ss and ff a stall again costs the bench's `minutes` until the whole deck's operating
point is mended. Bringing the loop up at ss and ff (row loop_lock) stays open; the causes of the two
stalls were not found in this session (no ss or ff run was made).
