"""pfd: device table of the tri-state phase-frequency detector (xschem/pfd.sch)."""
from sch import nfet, pfet, write

TITLE = 'pfd: phase-frequency detector'
NOTES = [
    'Tri-state phase-frequency detector on rising edges. Each side is a one-input dynamic flop: x is armed while its clock is low,',
    'y = NAND(clock, x) falls on the clock edge. up rises on ref, dn on fb; when both are high, rst clears both x after a delay line,',
    'so the pump sees a minimum pulse (no dead zone). up high means fb is late. The ref and fb sides are drawn identically.',
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'ref'), ('in', 'fb'), ('out', 'up'), ('out', 'upb'), ('out', 'dn'), ('out', 'dnb')]


def n(name, d, g, s, W, L=0.15, why=''):
    return nfet(name, d, g, s, 'vss', W, L, 1, why)


def p(name, d, g, s, W, L=0.15, why=''):
    return pfet(name, d, g, s, 'vdd', W, L, 1, why)


def inv(name, a, y, wn, wp, L=0.15, why=''):
    return [n('MN' + name, y, a, 'vss', wn, L, why), p('MP' + name, y, a, 'vdd', wp, L, why)]


DEVICES = []
for s, clk in (('u', 'ref'), ('d', 'fb')):
    S = s.upper()
    same = 'same as the ref side: input paths alike' if s == 'd' else ''
    DEVICES += [
        p('MP1' + S, 'm' + s, 'rst', 'vdd', 1, why=same or 'arm: x charges while clk low and rst low'),
        p('MP2' + S, 'x' + s, clk, 'm' + s, 1, why=same or 'input device, gate on ref'),
        n('MN1' + S, 'x' + s, 'rst', 'vss', 1, why=same or 'reset discharges x'),
        p('MP3' + S, 'y' + s, clk, 'vdd', 1, why=same or 'y = NAND(clk, x): falls on the clk edge when armed'),
        p('MP4' + S, 'y' + s, 'x' + s, 'vdd', 1, why=same or 'restores y when reset clears x'),
        n('MN2' + S, 'y' + s, clk, 'k' + s, 1, why=same or 'input device, gate on ref'),
        n('MN3' + S, 'k' + s, 'x' + s, 'vss', 1, why=same or 'series with it: fires only when armed'),
    ]
    o = 'up' if s == 'u' else 'dn'
    # odd path to the output, even path (with an always-on pass gate for the missing inverter) to its complement
    DEVICES += inv('A' + S, 'y' + s, 'a' + s, 0.75, 1.5, why=same or 'y to up: three inverters')
    DEVICES += inv('B' + S, 'a' + s, 'b' + s, 1.5, 3, why=same or '')
    DEVICES += inv('C' + S, 'b' + s, o, 3, 6, why=same or 'drives one pump switch gate (up side 24/0.35 lvt PMOS)')
    DEVICES += inv('D' + S, 'y' + s, 'e' + s, 1.5, 3, why=same or 'y to upb: two inverters and a pass gate')
    DEVICES += [n('MNT' + S, 'f' + s, 'vdd', 'e' + s, 1.5, why=same or 'always-on pass gate: the third inverter delay'),
                p('MPT' + S, 'f' + s, 'vss', 'e' + s, 3, why=same or 'its PMOS half')]
    DEVICES += inv('E' + S, 'f' + s, o + 'b', 3, 6, why=same or 'complement, same drive')
# reset: NOR of the y nodes is AND(up, dn); delay line of four long inverters
DEVICES += [
    p('MPR1', 'r1', 'yu', 'vdd', 2, why='NOR2 of yu and yd: high when up and dn are both high'),
    p('MPR2', 'r0', 'yd', 'r1', 2, why='stacked pull-up'),
    n('MNR1', 'r0', 'yu', 'vss', 1, why='symmetric load on yu and yd'),
    n('MNR2', 'r0', 'yd', 'vss', 1),
]
DEVICES += inv('R3', 'r0', 'r2', 0.5, 1, 0.3, 'reset delay: L = 0.3 inverters, with the NOR about 150 ps')
DEVICES += inv('R4', 'r2', 'r3', 0.5, 1, 0.15)
DEVICES += inv('R5', 'r3', 'r4', 0.5, 1, 0.3)
DEVICES += inv('R6', 'r4', 'rst', 1, 2, 0.15, 'drives the four reset gates')


def main():
    write(__file__, 'pfd', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
