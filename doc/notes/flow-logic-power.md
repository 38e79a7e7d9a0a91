# flow: the routed logic's power is 11.9 mW flat and 147 mW propagated, against 1.5 mW

**Seen.** On the routed block (make flow, flow/ at commit 9cdcbf6; OpenSTA at tt with the flow's
parasitics, bench/power_logic.tcl through the flow bench) the logic reads 147.17 mW with the power
bench's assumptions (inputs at 0.1 of the cycles, sign at 0.5, propagated), and 11.94 mW with
every net at 0.1 (flops 4.74 mW, the four clock trees 4.74 mW, the rest 2.46 mW). The earlier
estimate was 1.854 mW (Yosys with clockgate, ideal clocks; power bench at 9bb537c).

**Cause.** (1) The stock flow has no clock gating: the 872 flops run at 120 MHz whatever their
enables (about 5 uW each), and the trees that feed them cost as much again; the earlier estimate
had 50 integrated gates from Yosys's clockgate and no tree. (2) OpenSTA propagates transition
densities through the adder cells (ha_1, fa_1 of the flow's adder mapping) additively: their SUM
pins reach a median of 1.5 and at most 229 toggles a cycle, while every flop output is capped at
one; the propagated figure is that artefact, not the block's power.

**Fix (open).** Clock gating in the flow (the rtl's enables as integrated gates: ORFS maps
OPENROAD_CLKGATE cells instantiated in the rtl through CLKGATE_MAP_FILE), and activity from a
simulation of the logic bench (a SAIF or VCD of the routed netlist's registers) instead of a
propagated guess; until then the flat figure bounds the block better than the propagated one.

**At 23f13ad (issue 8 part 1, track R).** The pipelined accumulator adds registers (977 flops
against 872) and a second product tree: the flow bench reads logic_power_mw 13.71 (every net at
0.1; 25.96 propagated), and the power bench logic_mw 13.705, ip_mw 28.672 (bench power at tt on
that build). No clock gating was added in this track: the gap to the 1.5 mW line stays open.
