# Model bench: the tail deck lost its leaves' new port at the merge

**Seen.** The model bench at tt, ss and ff on issue 13's merged tree stopped with "a block deck
gave no result (... tail missing)": ngspice read "Too few parameters for subcircuit type dtc"
and "vco_core" in bench/model_tail.sp.

**Cause.** The deck was written on the models' branch while the top's branch gave the dtc and
vco_core leaves their `ready` output and updated every deck it knew; the new deck was not among
them.

**Fix.** Its two instances carry the port (rdy_dtc, rdy_core) since b0e7ea3; the model bench then
ran at every corner on that commit.
