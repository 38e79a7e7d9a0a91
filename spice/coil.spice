* coil: centre-tapped differential inductor, pi model (stays outside the drawn core)
* Ports: xp xn p (p = centre tap, the tank common mode).
* Each half: LH in series with RS, so Q = w*LH/RS = 10 at 3.6 GHz.
* Each end: oxide capacitance CSUB to the substrate, substrate resistance RSUB to ground.
* Differential inductance 2*LH = 3.0 nH (halves taken as uncoupled): at 3.6 GHz the tank
* wants 1.30 pF a side, large against the core's device capacitance, and the parallel
* loss 2*Q*w*LH = 680 ohm differential, with a 2.6 mA tail, gives 0.45-0.57 V peak a side
* (vco bench, tt).
.subckt coil xp xn p
.param lh=1.5n q=10 fq=3.6e9 rs={2*3.14159265*fq*lh/q} csub=40f rsub=400
* halves: 1.5 nH, 3.39 ohm each
L1 xp m1 {lh}
R1 m1 p {rs}
L2 xn m2 {lh}
R2 m2 p {rs}
* substrate branches, about 3.4 kohm parallel loss each at 3.6 GHz (Q of the branch 2.8)
C1 xp s1 {csub}
Rs1 s1 0 {rsub}
C2 xn s2 {csub}
Rs2 s2 0 {rsub}
.ends coil
