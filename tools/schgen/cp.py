"""cp: device table of the current-steering charge pump (xschem/cp.sch)."""
from sch import nfet, pfet, res, cap, write

TITLE = 'cp: charge pump'
NOTES = [
    'Current-steering charge pump, 191 uA at code 8 (icp3..0 = 1000) at tt. Icp = 4 I0 (32 + code)/32, I0 = (vdd/3)/Rref = 38.7 uA.',
    'Rref is half of R1 in the same res_high_po_1p41, so Icp R1 = 10 vdd/3 (6.0 V at 1.8 V), whatever the resistor corner.',
    'Up and down sources are cascoded (low-voltage cascode mirrors); the unity-gain buffer keeps the dump node at out.',
    'Trim law: step 2.5 % of the code-8 current, code 0 gives -20 %, code 15 +17.5 %. Icp follows vdd (Vref = vdd/3): +-5 % with the supply.',
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'up'), ('in', 'upb'), ('in', 'dn'), ('in', 'dnb'), ('io', 'out'),
         ('in', 'icp3'), ('in', 'icp2'), ('in', 'icp1'), ('in', 'icp0'), ('in', 'ib')]

LU = 32.6    # unit res_high_po_1p41 length: ~7.75 kOhm, a quarter of R1
LD = 260.8   # divider unit, eight unit lengths (~62 kOhm)
R = 'res_high_po_1p41'
NLVT, PLVT = 'nfet_01v8_lvt', 'pfet_01v8_lvt'


def n(name, d, g, s, W, L, m=1, why='', model='nfet_01v8'):
    return nfet(name, d, g, s, 'vss', W, L, m, why, model)


def p(name, d, g, s, W, L, m=1, why='', b='vdd', model='pfet_01v8'):
    return pfet(name, d, g, s, b, W, L, m, why, model)


DEVICES = []
# bias from the 20 uA ib input
DEVICES += [
    n('MNib', 'ib', 'ib', 'vss', 4, 2, 1, 'ib diode: 20 uA, L=2 for mirror accuracy'),
    n('MNb1', 'vbp', 'ib', 'vss', 4, 2, 1, '20 uA into the PMOS bias diode'),
    p('MPVB', 'vbp', 'vbp', 'vdd', 8, 2, 1, 'PMOS bias diode, 20 uA'),
    n('MNb2', 'vbpc', 'ib', 'vss', 4, 2, 1, '20 uA for the PMOS cascode bias'),
    p('MPcb', 'vbpc', 'vbpc', 'vdd', 4, 1, 1, 'PMOS cascode bias: W/L a quarter of the source density, Vsg + Vov'),
]
# reference: Vref = vdd/3 from a res_high_po divider; the OTA sets the PMOS gate vpa so that Vref sits on Rref
DEVICES += [
    res('RD1a', 'vdd', 'd1', LD, why='divider top: 2 x 62 kOhm, same type and width as R1', model=R),
    res('RD1b', 'd1', 'vref', LD, why='divider top', model=R),
    res('RD2', 'vref', 'vss', LD, why='divider bottom: Vref = vdd/3 = 0.60 V, 9.7 uA', model=R),
    cap('CVR', 'vref', 'vss', 20, 20, 1, 'filters vdd noise on Vref: 0.8 pF with 41 kOhm'),
    p('MPot', 'ot', 'vbp', 'vdd', 8, 2, 1, 'OTA tail 20 uA'),
    p('MPo1', 'od', 'rtop', 'ot', 10, 1, 1, 'lvt pair, feedback side (diode side)', b='ot', model=PLVT),
    p('MPo2', 'vpa', 'vref', 'ot', 10, 1, 1, 'lvt pair: common mode 0.6 V', b='ot', model=PLVT),
    n('MNo1', 'od', 'od', 'vss', 2, 2, 1, 'OTA mirror load'),
    n('MNo2', 'vpa', 'od', 'vss', 2, 2, 1, 'OTA mirror load, output vpa'),
    cap('CNG', 'vpa', 'vdd', 12, 12, 1, 'dominant pole of the reference loop, 0.3 pF to vdd'),
    p('MPA', 'rtop', 'vpa', 'vdd', 2, 1, 32, 'I0 source: 32 units of I0/32, I0 = Vref/Rref = 38.7 uA'),
    res('RREFa', 'rtop', 'rm', LU, why='Rref: two units of R1/4 (R1/2): Icp R1 = 2 x 5 x Vref', model=R),
    res('RREFb', 'rm', 'vss', LU, why='Rref, second unit', model=R),
]
# trim: Iset = I0 (32 + code)/32, units W=2 L=1
DEVICES += [
    p('MPT0', 'x', 'vpa', 'vdd', 2, 1, 32, 'trim base, 32 units'),
    p('MPT1', 't0', 'vpa', 'vdd', 2, 1, 1, 'trim lsb, 1 unit = 2.5 % of Icp at code 8'),
    p('MPT2', 't1', 'vpa', 'vdd', 2, 1, 2, 'trim bit 1, 2 units'),
    p('MPT3', 't2', 'vpa', 'vdd', 2, 1, 4, 'trim bit 2, 4 units'),
    p('MPT4', 't3', 'vpa', 'vdd', 2, 1, 8, 'trim msb, 8 units'),
    p('MPS1', 'x', 'icpb0', 't0', 1, 0.15, 1, 'trim switch, on for bit high'),
    p('MPS2', 'x', 'icpb1', 't1', 1, 0.15, 2, 'trim switch'),
    p('MPS3', 'x', 'icpb2', 't2', 1, 0.15, 4, 'trim switch'),
    p('MPS4', 'x', 'icpb3', 't3', 1, 0.15, 8, 'trim switch'),
]
for i in range(4):
    DEVICES += [p('MPI%d' % i, 'icpb%d' % i, 'icp%d' % i, 'vdd', 1, 0.15, 1, 'bit inverter'),
                n('MNI%d' % i, 'icpb%d' % i, 'icp%d' % i, 'vss', 0.5, 0.15, 1, 'bit inverter')]
# NMOS low-voltage cascode mirror: Iset in, x4 to the down source, x1 to the PMOS side
DEVICES += [
    p('MPBIAS', 'vbnc', 'vpa', 'vdd', 2, 1, 10, 'I0 x 10/32 = 12 uA for the NMOS cascode bias'),
    n('MNcb', 'vbnc', 'vbnc', 'vss', 2, 4, 1, 'NMOS cascode bias: quarter density, Vgs + Vov'),
    n('MNB', 'y', 'x', 'vss', 16, 2, 4, 'Iset reference, 4 units; W L = 32 um2 a unit for up/down matching'),
    n('MNBc', 'x', 'vbnc', 'y', 10, 0.5, 4, 'its cascode'),
    n('MNDN', 'yd', 'x', 'vss', 16, 2, 16, 'down source, 16 units: 4 Iset = 194 uA'),
    n('MNDNc', 'sn', 'vbnc', 'yd', 10, 0.5, 16, 'down cascode: output resistance for 2 % match'),
    n('MNC', 'yc', 'x', 'vss', 16, 2, 4, 'copy of Iset to the PMOS reference'),
    n('MNCc', 'xp', 'vbnc', 'yc', 10, 0.5, 4, 'its cascode'),
    p('MPB', 'yp', 'xp', 'vdd', 40, 2, 4, 'PMOS reference, 4 units of 40/2 for up/down matching'),
    p('MPBc', 'xp', 'vbpc', 'yp', 20, 0.5, 4, 'its cascode'),
    p('MPUP', 'yu', 'xp', 'vdd', 40, 2, 16, 'up source, 16 units: 4 Iset'),
    p('MPUPc', 'sp', 'vbpc', 'yu', 20, 0.5, 16, 'up cascode'),
]
# steering switches
DEVICES += [
    p('MSUo', 'out', 'upb', 'sp', 24, 0.35, 1,
      'up to out when up is high; lvt steers near mid-swing; 24 vs 6 um sets zero net charge at lock', model=PLVT),
    p('MSUd', 'dump', 'up', 'sp', 24, 0.35, 1, 'up to the dump node otherwise', model=PLVT),
    n('MSDo', 'out', 'dn', 'sn', 6, 0.15, 1, 'down from out when dn is high; lvt like the up switches', model=NLVT),
    n('MSDd', 'dump', 'dnb', 'sn', 6, 0.15, 1, 'down from the dump node otherwise', model=NLVT),
]
# unity-gain buffer: dump follows out
DEVICES += [
    n('MNbt', 'tb', 'ib', 'vss', 4, 2, 1, 'buffer tail 20 uA'),
    n('MB1', 'o1d', 'dump', 'tb', 10, 0.5, 1, 'lvt pair: works down to about 0.6 V', model=NLVT),
    n('MB2', 'o1', 'out', 'tb', 10, 0.5, 1, 'lvt pair, input from out', model=NLVT),
    p('MBL1', 'o1d', 'o1d', 'vdd', 4, 1, 1, 'lvt mirror load: input range up to 1.5 V', model=PLVT),
    p('MBL2', 'o1', 'o1d', 'vdd', 4, 1, 1, 'lvt mirror load', model=PLVT),
    p('MBo', 'dump', 'o1', 'vdd', 4, 1, 48, 'output: sources the sink plus a whole down current', model=PLVT),
    n('MNbs', 'dump', 'ib', 'vss', 4, 2, 12, 'output sink 240 uA: takes the whole up current at code 15'),
    cap('CBC', 'o1', 'dump', 10, 10, 1, 'Miller compensation 0.2 pF'),
]


def main():
    write(__file__, 'cp', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
