# div2/lobuf: bias resistors of res_xhigh_po stalled the operating point

**Seen.** With res_xhigh_po_0p35 as the clock-gate bias resistors in div2 and the self-bias
resistors in lobuf, some variants and mismatch seeds spent more than ten minutes in ngspice's
"transient op" after gmin and source stepping failed, with a singular-matrix warning at a clock
gate (xdiv.gp, xdiv.gn) or a buffer input (gb). The same deck with res_high_po_0p35 in their place
converged at once (0.7 s against 1.8 s with failed gmin stepping, on a mismatch seed).

**Cause.** The kit's xhigh_po model is a behavioural resistor whose value depends on the voltage
across it and on the substrate voltage; in these places it carries no DC current, and the extra
nonlinear terms make the Jacobian poorly conditioned around the high-gain self-biased nodes.

**Fix.** Plain res_high_po_0p35 for all of them (div2: L = 40 µm, about 37 kΩ; lobuf: L = 45 µm,
about 42 kΩ, which also shortens the buffers' coupling settling to about 1.7 ns). The bench keeps
a `.nodeset` on the buffers' self-biased nodes and an `.ic` near the running output level of div2.
