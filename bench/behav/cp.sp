* cp_b -- behavioural charge pump, port list of cp.  Used only by benches.
* Ideal 200 uA: up sources it into out, dn sinks it from out, each scaled by
* its input's level (0..vdd) so that the current follows the edges.  No
* compliance limit, no mismatch; icp and upb/dnb are ignored (the icp law is
* the transistor pump's).  ib sinks the bias current into 30 kohm.

.subckt cp_b vdd vss up upb dn dnb out icp3 icp2 icp1 icp0 ib icp=200e-6
Bup  vdd out I = {icp}*max(0, min(1, v(up,vss)/{vdd}))
Bdn  out vss I = {icp}*max(0, min(1, v(dn,vss)/{vdd}))
Rib  ib vss 30k
.ends cp_b
