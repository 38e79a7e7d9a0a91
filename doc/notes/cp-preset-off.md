# cp: the pump still runs while preset holds the filter (open)

**Seen.** doc/notes/loop-preset-against-pump.md: with `preset` high the filter is tied to vmid,
a 2 x 32 kOhm divider in the bias block (about 16 kOhm), while the detector and pump keep
running; 200 uA into 16 kOhm is more than the supply, so vmid (and vctrl) cannot be held during
band search, when ref and fb run at different rates.

**Cause.** Neither the pump nor the detector has a port that turns it off, and the filter leaf
has no supply to buffer vmid or to make an inverted preset for a series switch (a PMOS series
switch with its gate on preset does not conduct below about 0.7 V of vctrl).

**Tried without a port change, not kept (reasoning, no run).** Leaving cpout open during preset
(the pump rails itself off) needs a switch that is on while preset is low, which the filter
cannot drive (above); tying cpout to vmid as well still sends the pump's current into vmid.

**Fix proposed, not made in this session.** A port `off` on pfd (ORed into its reset path, so
up and dn stay low and both pump sources stay steered to the dump node while preset is high),
wired from `preset` in spice/pll_top.spice. It changes every instantiation of pfd: spice/pll_top,
bench/pfdcp_pd.sp, pfdcp_lock.sp, model_pd.sp, model_pnoise.sp, loop_settle.sp,
loop_settle_pump.sp, loop_behav.py and the behavioural bench/behav/pfd.sp (pfd_b), files of four
tracks that were being edited in the same session, so it is left to one commit at the start of
the next. Listed in signoff/pending as preset-against-pump.
