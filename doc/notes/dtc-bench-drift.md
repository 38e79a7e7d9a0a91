# dtc bench: the gain drifts over the sweep (the bias filter relaxing from the operating point)

**Seen.** At ff (rewritten bench at commit 8fc955a) the random-jump run's delays were 0.6-0.7 ps
shorter than the sweep's for codes near 255 and equal for codes near 0, including a code 255 held
after 255 (dr3_shift 0.706 ps, no jump in it). A scratch run saving the mirror gate ibf showed it
falling 31 uV in 340 ns, steadily.

**Cause.** The run starts from the DC operating point, where the sink is off. Once it switches, the
mirror devices' gate-drain charge shifts ibf, which then relaxes toward ib through the ~1 MOhm
filter with a time constant of tens of microseconds: over the 2.2 us sweep the ramp current, and so
the full scale, drifts about 0.1 % (ff). The ascending sweep turns that into a bow in code, and
the short jump run, which ends earlier in the same relaxation, into a code-proportional error.

**Fix (bench).** The sweep is framed by settled references (255 then 0, each the second of two
equal codes) at its start and end; their drift, linear in time and interpolated in code, brings
every swept delay to the mid-sweep time, and the jump run (from the same operating point) is
compared at its own time from the start. The bench prints `drift_fs_ps_per_us`. Five conversions
more. In the loop the filter is in its periodic steady state, so this drift is the bench's, not
the IP's.
