"""lobuf: device table of the CML-to-CMOS LO buffer (xschem/lobuf.sch)."""
from sch import nfet, pfet, res, cap, write

NOTES = [
    'lobuf: CML-to-CMOS converter and inverter chain; out is in phase with inp',
    'Inputs AC-coupled (any CML common mode), each into a self-biased inverter; the inn side only loads div2 like the inp side.',
    'Into 100 fF at 1.84 GHz: duty 50.7 % tt, 50.6 % ss, 50.8 % ff; 0.99 mW at tt (0.87 ss, 1.17 ff) including the load.',
    'About 220 ps from the input crossing to out at tt; 10-90 % rise 143 ps into 100 fF, 50 ps into the prescaler (22 fF).',
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'inp'), ('in', 'inn'), ('out', 'out')]

KP = 3.0   # PMOS/NMOS width ratio for a trip point at vdd/2


def inv(n, i, o, wn, why, whyp=None, kp=KP):
    return [nfet('MN' + n, o, i, 'vss', 'vss', wn, 0.15, 1, why),
            pfet('MP' + n, o, i, 'vdd', 'vdd', round(kp * wn, 2), 0.15, 1,
                 whyp or 'PMOS %g x NMOS: trip point at vdd/2 in every stage, so the duty cycle passes unchanged' % kp)]


DEVICES = []
for s, pin in (('A', 'inp'), ('B', 'inn')):
    g, x1 = 'g' + s.lower(), s.lower() + '1'
    DEVICES += [
        cap('CI' + s, pin, g, 4, 4, 1,
            'AC coupling 32 fF: drops the CML common mode; in series with the gate, about 8 fF of load on div2'),
        res('RF' + s, x1, g, 45, why='self-bias at the trip point, about 42 kOhm: settles within ns, high-pass corner far below 1.75 GHz'),
    ]
    DEVICES += inv('1' + s, g, x1, 1.68,
                   'input inverter, 4 x minimum: its area sets the delay matching between buffers (I/Q error under mismatch)'
                   if s == 'A' else 'twin of MN1A on inn: div2 outputs see equal loads on inp and inn; b1 drives nothing')
DEVICES += inv('2', 'a1', 'a2', 0.8, 'restores rail-to-rail swing')
DEVICES += inv('3', 'a2', 'a3', 1.2, 'pre-driver, fan-out about 3.5')
DEVICES += inv('4', 'a3', 'out', 3.6, 'output driver for 100 fF of mixer load: edges done well within a half period at ss',
               'PMOS 2.7 x NMOS: equal rise and fall delays into 100 fF, duty 50 %', kp=2.7)


def main():
    write(__file__, 'lobuf', NOTES[0], PORTS, DEVICES, NOTES[1:])


if __name__ == '__main__':
    main()
