"""div2: device table of the CML master-slave divide-by-2 (xschem/div2.sch)."""
from sch import nfet, pfet, res, cap, write

NOTES = [
    'div2: CML master-slave divide-by-2, clocked by the oscillator tank nodes',
    'Clock: ckp/ckn AC-coupled (MIM) and re-biased inside, so any tank common mode works (1.0 and 1.6 V checked); >= 0.25 V peak each side.',
    'Load on each tank node at 3.68 GHz: 21.7 fF in parallel with 31 kOhm at tt (22.1 fF ss, 21.2 fF ff; limit 25 fF).',
    'Outputs (CML): ip/in = I from the master latch, qp/qn = Q from the slave; Q lags I by 90 deg.',
    'Output levels at 1.84 GHz: high about vdd - 0.09 V, low about vdd - 0.6 V; mean 1.47 V at tt (1.34 V ss, 1.61 V ff);',
    '  0.51 V peak-to-peak each side at tt (0.54 ss, 0.48 ff), each output loaded by three lobuf inputs and 10 fF of wiring.',
    'Supply: 1.65 mA from vdd at tt (two 0.8 mA tails, 20 uA clock bias) plus the 20 uA into ib; pin ib at 0.89 V.',
    'Divides from 3.5 GHz up to the 9 GHz scan ceiling at tt and ff, 7.75 GHz at ss, with the buffers loaded (div bench).',
    'I/Q error at its outputs 0.07-0.09 deg nominal; 0.7-2.5 deg over the five fixed mismatch seeds at tt.',
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'ckp'), ('in', 'ckn'), ('out', 'ip'), ('out', 'in'),
         ('out', 'qp'), ('out', 'qn'), ('in', 'ib')]

LVT = 'nfet_01v8_lvt'


def latch(t, ck, ckb, dp, dn, op, on):
    """One CML latch: tracks dp/dn into op/on while ck is high, holds while ckb is high."""
    sx, ta, ha = t + 'sx', t + 'ta', t + 'ha'
    return [
        nfet('MT' + t, sx, 'ib', 'vss', 'vss', 1, 0.3, 44,
             'tail, 44 x MB1: about 0.8 mA at every corner; L=0.3 for a steady mirror'),
        nfet('MC1' + t, ta, ck, sx, 'vss', 10, 0.15, 1,
             'clock pair, regular Vt (lower offset than lvt), W=10: steers the tail with about 0.2 V peak at the gate; '
             'most of the 21.7 fF tank load'),
        nfet('MC2' + t, ha, ckb, sx, 'vss', 10, 0.15, 1, 'clock pair, hold side'),
        nfet('MD1' + t, on, dp, ta, 'vss', 10, 0.15, 1, 'track pair, lvt, wide for low current density: gm*RL about 2',
             model=LVT),
        nfet('MD2' + t, op, dn, ta, 'vss', 10, 0.15, 1, 'track pair', model=LVT),
        nfet('MH1' + t, on, op, ha, 'vss', 10, 0.15, 1,
             'hold pair, lvt: loop gain gm*RL about 2; the divider still toggles at 7.75 GHz at ss', model=LVT),
        nfet('MH2' + t, op, on, ha, 'vss', 10, 0.15, 1, 'hold pair', model=LVT),
        res('RL1' + t, 'vdd', op, 2.3, why='load, about 0.75 kOhm: 0.51 V peak-to-peak each side at 0.8 mA (tt)',
            model='res_high_po_1p41'),
        res('RL2' + t, 'vdd', on, 2.3, why='load', model='res_high_po_1p41'),
    ]


DEVICES = [
    nfet('MB1', 'ib', 'ib', 'vss', 'vss', 1, 0.3, 1,
         '20 uA reference diode; the ib pin sits at about 0.89 V at every corner'),
    nfet('MB3', 'vbc', 'ib', 'vss', 'vss', 1, 0.3, 1, '20 uA copy into the clock bias diode MP1'),
    pfet('MP1', 'vbc', 'vbc', 'vdd', 'vdd', 12, 0.35, 1,
         'lvt diode, wide: clock gate bias vdd - |Vgs| = 1.34 V (1.31 ss, 1.42 ff), follows vdd as the output CM does; '
         'tails keep 0.32 V or more', model='pfet_01v8_lvt'),
    cap('CC1', 'ckp', 'gp', 7, 7, 1, 'AC coupling, 98 fF MIM: blocks the tank CM (1.0-1.6 V), passes about 78 % of the swing'),
    cap('CC2', 'ckn', 'gn', 7, 7, 1, 'AC coupling'),
    res('RB1', 'vbc', 'gp', 40, why='clock gate bias feed, about 37 kOhm: high-pass corner about 35 MHz; plain high_po '
                                   '(no voltage-dependent model) keeps the operating point easy'),
    res('RB2', 'vbc', 'gn', 40, why='clock gate bias'),
]
# master tracks while ckp is high and samples the inverted slave output: I = master, Q = slave
DEVICES += latch('m', 'gp', 'gn', 'qn', 'qp', 'ip', 'in')
DEVICES += latch('s', 'gn', 'gp', 'ip', 'in', 'qp', 'qn')


def main():
    write(__file__, 'div2', NOTES[0], PORTS, DEVICES, NOTES[1:])


if __name__ == '__main__':
    main()
