# dtc: switching the ramp sink disturbed its own bias

Seen: with the 1.5–2 mA mirror sink switched at its source (a series nfet under the mirror
device), the ramp on node r was far from linear: the slope fell by about a third during the
conversion and the first cycles drifted by 200 ps (prototype deck, tt). A first cascode
reference (diode stack at the ib pin) also put the pin at 2.0 V, above the 1.4 V the bias
contract allows.

Cause: the mirror device's gate–source capacitance (0.8 pF) was dumped onto the 20 µA
reference node each time its source was released, so the gate voltage and the current
moved by tens of per cent and recovered over tens of ns. The stacked reference needs two
gate–source drops.

Fix: a single diode at the ib pin (0.92 V), the mirror always biased, and the switch moved
to the drain as a cascode whose gate swings 0 / vdd (x held at about 0.7 V); mirror units
shortened to L = 0.25 µm to cut the channel charge that moves at each switch, and a 14 pF MOS
decap on ib. The kick is now under 0.5 % and recovers with a 100 ns time constant, so its
code-dependent timing leaves under 0.01 ps on the next conversion (estimate, not simulated
separately).
