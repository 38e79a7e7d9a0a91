"""saff: device table of the ramp-and-StrongARM edge comparator (xschem/saff.sch)."""
from sch import nfet, pfet, cap, write

TITLE = 'saff: edge comparator. d and ck each pass the pfd-matched inverter pair and an equal ramp stage;'
NOTES = [
    'a StrongARM clocked from ck (mid-ramp) compares the two ramps: v(rd)-v(rc) = slope x (t_ck - t_d),',
    'independent of the exact sampling instant while both ramps are mid-rail. NOR SR latch behind equal inverters holds the sign.',
    'trim[3:0]: binary varactors on the d path, delay = t0 + code x step (step ~1 ps, code 8 equals the ck side: -8 to +7 steps).',
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'ck'), ('in', 'd'), ('in', 'trim3'), ('in', 'trim2'),
         ('in', 'trim1'), ('in', 'trim0'), ('out', 'sign')]


def pf(name, g, d, s, W, L, m, why, b='vdd'):
    return pfet(name, d, g, s, b, W, L, m, why)


def nf(name, g, d, s, W, L, m, why):
    return nfet(name, d, g, s, 'vss', W, L, m, why)


def inv(name, a, y, wn, wp, why, L=0.15):
    return [pf(name + 'P', a, y, 'vdd', wp, L, 1, why), nf(name + 'N', a, y, 'vss', wn, L, 1, '')]


VL = 0.25   # trim varactor length

DEVICES = []
for s, x in (('D', 'd'), ('C', 'c')):
    side = 'd (ref) input' if s == 'D' else 'ck (fb) input'
    inp = 'd' if s == 'D' else 'ck'
    DEVICES += inv('M%sA' % s, inp, x + 'a', 0.5, 1.0, side + ' inverter 1 of the pair matched to the pfd input (0.5/1.0)')
    DEVICES += inv('M%sB' % s, x + 'a', x + 'b', 1.0, 2.0, side + ' inverter 2 of the pair (1.0/2.0), fan-out 2')
    DEVICES += inv('M%sC' % s, x + 'b', x + 'c', 1.0, 2.0, 'drives the trim varactors (d) or their centre-code dummy (ck)')
    DEVICES += [
        pf('M%sRP' % s, x + 'c', 'r' + x, 'vdd', 1, 0.15, 1,
           'ramp: 1.0/0.15 PMOS into the MIM, 10-90 % in ~190 ps (7.5 mV/ps at tt), long enough that the latch clock '
           'lands mid-ramp at every corner'),
        nf('M%sRN' % s, x + 'c', 'r' + x, 'vss', 1.0, 0.15, 1, 'ramp reset: empties the cap after the input falls'),
        cap('C%s' % s, 'r' + x, 'vss', 2, 2, why='ramp capacitor, 2 x 2 um MIM (~10 fF): linear, same on both sides'),
    ]
# d side: dummy load equal to the clock chain's first gate on cb
DEVICES += inv('MDL', 'db', 'dl', 0.5, 1.0, 'dummy: same gate load on db as the clock chain puts on cb')
# trim varactors on dc (pfet, S=D=bit): bit high -> channel present while dc falls -> more delay
for b, m in ((0, 1), (1, 2), (2, 4), (3, 8)):
    DEVICES.append(pf('MT%d' % b, 'dc', 'trim%d' % b, 'trim%d' % b, 0.42, VL, m,
                      'trim bit 0: 1 unit varactor(s), 0.42/0.25 um PMOS, S=D=bit: bit high keeps the channel while dc '
                      'falls, +1.1 ps per unit' if b == 0 else 'trim bit %d: %d units' % (b, m)))
# ck side centre-code dummy: 8 units on, 7 off (code 8)
DEVICES += [pf('MTC1', 'cc', 'vdd', 'vdd', 0.42, VL, 8, 'ck dummy: 8 units on = code 8, the centre'),
            pf('MTC2', 'cc', 'vss', 'vss', 0.42, VL, 7, 'ck dummy: 7 units off, so cc carries code 8 exactly')]
# clock chain cb -> clk (StrongARM clock), timed so that clk rises near mid-ramp
DEVICES += inv('MK1', 'cb', 'k1', 0.5, 1.0, 'clock chain: same gate as MDL on the d side')
DEVICES += inv('MK2', 'k1', 'k2', 0.5, 1.0, 'clock chain: four stages put the latch clock ~210 ps after the edge, mid-ramp')
DEVICES += inv('MK3', 'k2', 'k3', 1.0, 2.0, 'clock chain, taper to MK4')
DEVICES += inv('MK4', 'k3', 'clk', 2.0, 4.0, 'clock buffer: drives tail and precharge gates')
# StrongARM
DEVICES += [
    nf('MS0', 'clk', 'tl', 'vss', 2, 0.15, 1, 'tail switch, 2 um: fast start of the integration'),
    nf('MS1', 'rd', 'x1', 'tl', 2, 0.15, 1, 'input pair 2/0.15: 17 mV at 2.3 ps; mismatch offset (sigma about 9 mV, 1.2 ps) is left to the trim'),
    nf('MS2', 'rc', 'x2', 'tl', 2, 0.15, 1, ''),
    nf('MS3', 'on', 'op', 'x1', 1, 0.15, 1, 'regeneration: cross-coupled NMOS and PMOS, 1 um, symmetric'),
    nf('MS4', 'op', 'on', 'x2', 1, 0.15, 1, ''),
    pf('MS5', 'on', 'op', 'vdd', 1, 0.15, 1, ''),
    pf('MS6', 'op', 'on', 'vdd', 1, 0.15, 1, ''),
    pf('MS7', 'clk', 'op', 'vdd', 0.5, 0.15, 1, 'precharge of op, on, x1, x2 while clk is low'),
    pf('MS8', 'clk', 'on', 'vdd', 0.5, 0.15, 1, ''),
    pf('MS9', 'clk', 'x1', 'vdd', 0.42, 0.15, 1, ''),
    pf('MS10', 'clk', 'x2', 'vdd', 0.42, 0.15, 1, ''),
]
# SA outputs buffered by equal inverters (their input load does not depend on the latch state),
# then a NOR SR latch: sp high (op fell: d early) sets q
DEVICES += inv('MI1', 'op', 'sp', 0.5, 1.0, 'buffer: op -> sp; equal, state-independent load on op and on')
DEVICES += inv('MI2', 'on', 'sn', 0.5, 1.0, '')
DEVICES += [
    pf('ML1', 'sn', 'n1', 'vdd', 2, 0.15, 1, 'NOR SR latch: q = !(sn | qb), series PMOS 2 um'),
    pf('ML2', 'qb', 'q', 'n1', 2, 0.15, 1, ''),
    nf('ML3', 'sn', 'q', 'vss', 0.5, 0.15, 1, ''),
    nf('ML4', 'qb', 'q', 'vss', 0.5, 0.15, 1, ''),
    pf('ML5', 'sp', 'n2', 'vdd', 2, 0.15, 1, 'NOR qb = !(sp | q)'),
    pf('ML6', 'q', 'qb', 'n2', 2, 0.15, 1, ''),
    nf('ML7', 'sp', 'qb', 'vss', 0.5, 0.15, 1, ''),
    nf('ML8', 'q', 'qb', 'vss', 0.5, 0.15, 1, ''),
]
DEVICES += inv('MO', 'qb', 'sign', 1.0, 2.0, 'output: sign = q (1 when d rose before ck)')
DEVICES += inv('MOD', 'q', 'qd', 1.0, 2.0, 'dummy: loads q like MO loads qb')


def main():
    write(__file__, 'saff', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
