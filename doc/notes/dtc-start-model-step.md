# dtc: the model bench's start deck stepped across the bypass opening

**Seen.** On the DTC start-up of the note "dtc: the start-up bypass near its threshold cold
left the bias filter millivolts off" (low-Vt bypass, charge dummy, timer 4 units), the model
bench (`signoff sim signoff/tanktune.toml model`, its start deck bench/model_start.sp) read the
DTC ready at 94.3 / 2.29 / 33.0 µs at tt / ss / ff and lock_time 128 µs at tt (row at most
40 µs): the replica of the ramp mirror stepped from 19.34 µA (its DC value) to 19.75 µA (+2.1 %)
as the bypass opened and took about 100 µs to come back within 1 %. The dtc bench's start-up
check read ibf 0.013 mV from ib 8 µs after the bias current at tt on the same circuit.

**Cause: the deck's time step, not the circuit.** Scratch copies of bench/model_start.sp at tt
(30 µs runs; ib, ibf, the bypass gates saved; the leaves of main 31db333 with e1c32fd merged, 4f4563b),
the deck changed only in its maximum step (`tran 10n 30u 0 TMAX`) or method:

| TMAX, method | steps | replica at 29 µs | ibf − ib at 29 µs | replica last out of 1 % |
|---|---|---|---|---|
| 10 µs, trap (the bench) | 62 | +1.67 % | +5.86 mV | past the run |
| 1 µs, trap | 80 | +1.58 % | +1.78 mV | past the run |
| 100 ns, trap | 336 | −0.09 % | −0.18 mV | 1.98 µs |
| 10 ns, trap | 3023 | 0.00 % | −0.003 mV | 1.99 µs |
| 10 µs, gear | 84 | −0.12 % | −0.28 mV | 2.73 µs |

At 10 ns the replica never moves at the opening (19.336 µA at 3.9, 4.1, 8 and 30 µs) and ibf
stays within 0.04 mV of ib through it. At 10 µs ngspice took one step of 0.95 µs
(3.133 → 4.084 µs) across the opening: the timer's inverters, both gates and the switch all
flipped inside it. ib, the diode's node (time constant of nanoseconds), rang ±2 mV from step to
step under trap at that step size, so the bypass carried current at the point before the
opening (ibf 0.8 mV from ib across about 6 kΩ); trap holds that current for half the
0.95 µs step on the 14 pF, a few millivolts, left on ibf when the switch opens. The filter
(megohms on 14 pF) then drains it in ~100 µs. The circuit before the note above
(e1c32fd^, standard pfet and nfet bypass, timer 3 units) had the same artefact in the same
deck, +0.32 % at 29 µs, under the 1 % by chance of where its steps fell.

**Fix** (bench/model_start.sp, not a DTC file: for the model bench's owner). Bound the step so
the opening is resolved, and shorten the run to what the row needs: `tran 10n 100u 0 20n`
(100 µs is 2.5× the lock-time row; a start slower than the run already counts the run's
length, a lower bound, and fails the row), and its header's line on the 5 ms run goes. About
5 CPU s a corner. The deck's start.txt then reads (scratch, the leaves of 4f4563b; from enable):

| corner | replica DC, µA | bias within 5 % | DTC replica within 1 % | replica at 100 µs |
|---|---|---|---|---|
| tt | 19.335 | 0.57 µs | 1.99 µs | +0.001 % |
| ss | 18.316 | 0.64 µs | 2.24 µs | +0.30 % |
| ff | 21.076 | 0.50 µs | 1.64 µs | −0.001 % |

The whole model bench with that one line changed (a scratch copy of 4f4563b, `signoff sim
signoff/tanktune.toml model`, about 6.5 CPU-min a corner), its line "start-up from enable":

| corner | DTC within 1 % | DTC bypass open | tail within 0.1 % | ready | lock_time |
|---|---|---|---|---|---|
| tt | 1.99 µs | 3.97 µs | 4.40 µs | 4.40 µs | 38.4 µs |
| ss | 2.24 µs | 4.07 µs | 4.67 µs | 4.67 µs | 37.7 µs |
| ff | 1.64 µs | 3.56 µs | 3.73 µs | 3.73 µs | 37.0 µs |

The oscillator core's tail is the later of the two at all three, so the IP's ready is the
tail's. Nothing in xschem/dtc.sch changes. The dtc bench on 4f4563b (`signoff sim` at tt / ss / ff and
at the six crossings) reads the figures of the table in the note above unchanged; ibf from ib at
8 µs, mV: tt 0.013, ss 0.012, ff 0.017, tt_cold 0.008, ss_cold 0.031, ff_cold 0.007, ss_lowrc
0.053, ff_highrc 0.020, ff_hot 0.015 (dtc_range met at eight; ss_cold stops in its trims run as
before).

**Left.** At ss (125 °C) the operating point has ibf 1.06 mV below ib (0.3 % of the ramp
current): leakage at the filter's inner nodes through its megohms, as the drops across its
nfets show (ib → ibm1 0.55 mV, ibm1 → ibm3 0.53 mV, ibm3 → ibf 0.02 mV; which leakage was not
separated). After the bypass opens, ibf moves from ib towards that level over the filter's time constant, past the dtc bench's 8 µs look (the replica +0.35 % from
its DC value at 5 µs, +0.30 % at 100 µs): inside the model bench's 1 %. Whether the loop's
calibration of the DTC's gain follows that drift was not run.
