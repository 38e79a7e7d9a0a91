# The settling run found no logic in a folder with capitals in its path

**Seen.** In the lead's clean-clone CI-form run of 15b9d58 (clone in /tmp/ciform.aCBK), the loop
bench exited 1 at tt, ss and ff: "open-loop run: 0 fb and 0 div edges" from bench/loop_settle.py,
and its open.log read `/tmp/ciform.acbk/.../settle_cosim.vvp: Unable to open input file`. The same
bench had run in the helpers' worktrees, whose paths are all lower case.

**Cause.** The settling run's parameter include names the Icarus image in the d_cosim model line
by its absolute path; ngspice lower-cases the netlist's model lines, so a path with capitals
points nowhere, the co-simulator starts with no ports and the logic never drives the divider.

**Fix.** The model line names the image by its file name; ngspice runs in the run folder, where
bench/loop_settle.py compiles it. Checked: `bench/loop_settle.py --stop-after-open` at tt in
/tmp/leadm/SettleCheck_TT on that run's header and cells: fb edges found, the in-loop gain word
3692. The other d_cosim decks (bench/loop_tr.sp, bench/power.sp) already name their image
relative to the run folder; bench/loop_behav.py (not a sign-off bench) still writes its path as
given.
