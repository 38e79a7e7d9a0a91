* bias_b -- behavioural bias, port list of bias.  Used only by benches.
* en high: 20 uA sourced from vdd into each ib pin (the users sink it),
* vmid = vdd/2 (0.9 V at 1.8 V) through 1 kohm.  en low: currents off.

.subckt bias_b vdd vss en ib0 ib1 ib2 ib3 vmid iref=20e-6
Ben  enl vss V = max(0, min(1, v(en,vss)/{vdd}))
Bi0  vdd ib0 I = {iref}*v(enl)
Bi1  vdd ib1 I = {iref}*v(enl)
Bi2  vdd ib2 I = {iref}*v(enl)
Bi3  vdd ib3 I = {iref}*v(enl)
Evm  vmo vss vdd vss 0.5
Rvm  vmo vmid 1k
.ends bias_b
