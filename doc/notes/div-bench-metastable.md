# div bench: the ideal divider rests at its balanced point, and its operating point can stall

**Seen.** (1) With perfectly symmetric devices and a differential sine that starts at its common
mode, div2 never started dividing in the transient: all outputs stayed at the balanced level.
(2) Some variants (larger loads, larger buffers, some mismatch seeds) hung for minutes in ngspice's
"transient op" after gmin and source stepping failed, with a singular-matrix warning at a clock
gate or a buffer input node.

**Cause.** Both latches have a metastable balanced state, and in an ideal simulation nothing
disturbs it. The same state is a high-gain DC solution that Newton finds hard; the self-biased
inverter chains in the buffers add more high-gain nodes.

**Fix.** The bench (not the cell) sets div2's outputs 40 mV off balance for the operating point,
near their running mean (`.ic`, released at t = 0). A full-swing `.ic` (vdd and vdd − 0.6 V) left
the buffers' coupling capacitors charged 0.3 V away from their running level; with the slower
73 kΩ self-bias of that time, I- sat at 178.3° from I+ in a 5 ns window; with the small `.ic`
and the 42 kΩ self-bias together it came to 180.8° (the two changes were made at once). It gives the
buffers' self-biased nodes a `.nodeset` near their trip point, injects one 50 ps, 200 µA kick on
ip after start, and discards the first 6 ns. The resistor change in div-resistor-model-op.md did
most for the stalls. None of these is inside a leaf.
