# Logic: band_search's enum ternary stopped the Icarus reset test

**Seen.** `python3 bench/logic.py` at 6f22616 ran every Verilator case, then stopped with
"logic: the Icarus reset test failed to run" (no unknown_outputs figure, exit non-zero); iverilog
-g2012 reported "rtl/band_search.sv: This assignment requires an explicit cast."

**Cause.** The new ALGN state was chosen by `st <= (ph >= 3'd5) ? ALGN : WIN;`. Verilator takes a
conditional of two enum constants as the enum type; Icarus takes it as a plain vector and refuses
to assign it to the enum without a cast. The bench's summary lines came before the reset test, so
the failure showed only at the end of the run.

**Fix.** An if/else of two enum assignments. The same bench then: failures 3, unknown_outputs 0
(with the gain-word logic of issue13-A1 merged).
