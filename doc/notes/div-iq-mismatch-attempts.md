# div2 + lobuf: iq_error_mismatch, the repair attempts of issue 6 (part 7)

**Seen.** Row iq_error_mismatch (five fixed seeds, tt) after the dummy buffer was wired as in
pll_top (div bench at commit b9a9d9a, leaves of 988b7f0), `signoff sim signoff/tanktune.toml div
--corner tt`: 2.10-6.11 deg, 2 of 5 seeds over 3 deg (div2's own share 0.74-2.56 deg); nominal
iq_error 0.67 deg, lo_duty 0.72 %, fmax 4.80 GHz; 357 CPU s for the corner and its five samples.

**Cause.** As in div-iq-mismatch.md: the delay of each buffer's self-biased input inverter,
driven by a slow CML edge, varies with its Vt mismatch; div2's own share reaches 2.6 deg.

**Attempt 1 (this issue).** lobuf input inverters 8 x minimum (MN1A/B 3.36 um, MP1A/B 10.08 um),
in a scratch copy (build/e3/att1, HEAD b9a9d9a with only that change), same command, tt, five
seeds: 1.62-4.41 deg, 1 of 5 over 3 deg (div2 share 0.71-2.67 deg); nominal iq_error 0.42 deg,
lo_duty 0.87 %, fmax 4.80 GHz; lobuf 1.17 mW against its 1.0 mW budget; 327 CPU s. Not kept: still
missed, over the buffer's power budget, ss and ff not run.

**Earlier attempts (first cut, div-iq-mismatch.md; each a different seed draw, so rough):** input
inverter 6 x minimum with a 3-stage chain: 2.4-5.6 deg at 1.05-1.07 mW a buffer; a shared source
under the two input inverters: worse; clock pair 20 um: div2 share 2.6 -> 2.2 deg, tank load over
25 fF.

**Fix: not found.** The buffer alone cannot close the row while div2 contributes up to 2.7 deg on
its own. Not tried here for lack of time: a CML pre-amplifier stage in lobuf (steeper edge at the
inverter, so its Vt offset costs less delay), resistive-feedback biasing of a differential input
pair, and larger div2 track/hold devices with lower-offset loads. The row stays pending.
