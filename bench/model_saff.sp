* model bench: the sign flop's offset, trim step and clock-to-sign, for the real-number model
* Two saff leaves share ck (fb) and d (ref): trim 4 and trim 12, four codes either side of the
* centre (8). dt = t(ck) - t(d) at the 50 % points of equal 40 ps edges; sign = 1 when d came first
* by more than the flop's offset. A vernier: ck every 4 ns (high 2 ns as fb's 1.7-2.5 ns, then
* reset: the flop holds no state across its reset, and the NOR latch on equal inverters repeats no
* decision, doc/notes/saff-latch-hysteresis.md), d every 4.001 ns, so dt steps -1 ps a cycle from
* +16 ps (cycle 1) to -16 ps (cycle 33) (trims 4 and 12 sit about +-13.5 ps apart at ss with the
* trim's ~2 ps step at tt, doc/notes/offset-saff-trim-reach.md). bench/model.py reads each sign 1.9 ns after its ck edge:
* a flop's flip lies between the last cycle at 1 and the first at 0 (its midpoint, +-0.5 ps);
*   SAFF_OFFSET_S    = mean of the two flips (the trim law taken linear: the flip at trim 8)
*   SAFF_TRIM_STEP_S = (flip at 12 - flip at 4) / 8
*   SAFF_CLK_TO_SIGN_S = ck's edge to sign's 50 % in the cycle where the trim-12 flop flips
*                        (|dt| within 1 ps of its flip point: the slow, near-zero decision [DR-15])
* Each ck edge over 40 ps at 1 ps steps is a breakpoint, so dt is exact; tmax 10 ps elsewhere.
* Run from a signoff run folder (header.spice and cells.spice there).
.include header.spice
.include cells.spice
.param tck=4n tv=1p dt0=16p
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 1n 40p 40p {tck/2-40p} {tck})
Vd d 0 pulse(0 {vdd} {1n-dt0} 40p 40p {tck/2-40p} {tck+tv})
Vhi hi 0 {vdd}
X4 vdd 0 ck d 0 hi 0 0 sign4 saff
X12 vdd 0 ck d hi hi 0 0 sign12 saff
* the fb-domain logic's input on each sign
C4 sign4 0 5f
C12 sign12 0 5f
.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
tran 1p 135n 0 10p
set wr_singlescale
wrdata saff.txt v(ck) v(sign4) v(sign12)
echo "SAFF_DONE"
.endc
.end
