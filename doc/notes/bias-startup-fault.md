# bias: the planted start-up fault (a test case, not a design failure)

**Seen.** Issue 6 part 9 asks for a second circuit fault, a slip a designer could make, caught by
a row. tests/faults/bias_startup_gate.patch puts the gate of the start-up device MSU3 on enb (a
neighbouring label in xschem/bias.sch) instead of su.

**Cause.** enb is low while the cell is enabled, so MSU3 never conducts; the beta multiplier keeps
its zero-current state and no output current flows.

**Fix (in the product: none needed).** Checked on a scratch copy (build/e3/copy, the patch applied,
`make netlists`, `signoff sim signoff/tanktune.toml bias --corner tt`): row bias_start missed,
`started = 0`; the clean tree at commit 988b7f0 gives `started = 1`, ib 20.31 uA, vmid 0.887 V
(3.8 CPU s). The `[[fault]]` entry in signoff/tanktune.toml names the row.
