# Loop: the operating point's 1 GOhm shunt pulled the DTC's bias filter low

**Seen.** The settling run measured the gain word that cancels the DTC in its loop as
3700 at tt where bench/loop.py had preset 3127 from bench/loop_dtc.sp (LSB 2.88 ps there against
2.43 ps in the loop); 1769 against 3173 at ss. Comparing the whole deck's operating point at ss
with `rshunt=1e9` and `1e12`: the DTC's bias filter node ibf sat at 0.953 V against 1.092 V
(ibm1-ibm3 likewise), 139 mV low.

**Cause.** The DTC's flicker filter is four long nfets (L = 10 um, gate at vdd) into the gate of a
large device: tens of MOhm of series resistance and no DC current. A 1 GOhm shunt on each node
(doc/notes/loop-op-floating-nodes.md) is a divider against that resistance; the filter then holds
the wrong bias for its 100 us time constant, far longer than any run. The note's estimate of what
the shunt costs looked only at nodes of kOhm to MOhm.

**Fix.** bench/loop_dtc.sp runs with no shunt (its operating point converges by Newton), gives the
DTC's delay at codes 0 and 255 and the filter's four DC voltages (RESULT_IBF); bench/loop_tr.sp
holds those four nodes by `.ic` through its operating point (no uic: released at the transient's
start, where they keep their value). With it, at tt: LSB 2.402 ps, gain word 3750 (loopset's
in-loop word 3700 at its leaves), ibf 1.018 V; at ss 2.813 ps, word 3202 (in-loop 3173),
ibf 1.094 V (bench/loop.py at signoff's tt and ss headers, this session). A 1e12 shunt gave the
same LSB as no shunt at tt (2.402 ps) but left the whole deck's operating point to the transient
fallback at tt (18.6 CPU s) and to source stepping at ss and ff. The other nodes that differed
between the two shunts were digital states (dynamic flops at either rail) and the pump's o1
(0.10 V, the pump's state at DC, held away by the filter's hold switches).

**Runs before the fix.** The ten-cycle and full runs of commits f3bf04a to fcde77b (the lock
transient plot among them) ran with the filter 50-140 mV low, the DTC's LSB about 20 % large and
the gain word measured the same way, so fb still fell on its grid; they are superseded.
