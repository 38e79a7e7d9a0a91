# pfdcp: small-signal detector gain below Icp

**Seen.** The bench's open-loop transfer (detector and pump into the drawn filter, fb delay
-30 to +30 ps) gave a slope of 77 % of Icp per unit time at tt; into an ideal 0.9 V source it was
96 % (scratch runs of the pfdcp bench's pd deck at tt, this session: 77.5 % as drawn, 95.8 % into
a source, 92.2 % with 5 pF added to C2).

**Cause.** The gain falls with how far cpout moves in a pulse (Icp dt / C2), so it is charge
sharing at the switch nodes: the up and down cascodes' drains (sp, sn) sit at the dump node's
voltage while their current is steered there and must follow out when steered to it; the charge
that takes (their drain capacitance times the step on C2) is returned to the dump node at
turn-off and lost to the filter. The first cut's cascodes were 16 x 20/0.5 um (PMOS) and
16 x 10/0.5 um (NMOS), a few hundred fF against C2's 0.56 pF. Switch widths matter less: halving
the steering switches as well gave 86 % and moved the zero-charge point by 13 ps.

**Fix.** Output cascodes 4 units instead of 16 (MPUPc 4 x 20/0.5, MNDNc 4 x 10/0.5), the
reference branch's cascodes at the same density (1 unit). pfdcp bench at tt (old Python decks,
commit of this repair): pd_gain_pct 89.0 (min local 78.8), up/down mismatch 1.49 % over
0.42-1.38 V (limit 2 %), offset -1.9 ps. 2 units gave 91.7 % but 2.67 % mismatch (the source's
headroom under a smaller cascode), not kept.

**Open.** The model bench's detector deck (bench/model_pd.sp) drives an ideal
0.9 V source, so its k_pd (0.95 at tt) is above the gain into the filter (0.89): the model's
bandwidth reads about 6 % high until that deck drives the drawn filter.
