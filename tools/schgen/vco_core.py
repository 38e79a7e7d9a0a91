"""vco_core: device table of the NMOS cross-coupled LC oscillator core (xschem/vco_core.sch)."""
from sch import nfet, pfet, res, cap, write

TITLE = ('vco_core: NMOS cross-coupled LC oscillator core, constant-gain tuning '
         '(the coil is outside: spice/coil.spice)')
NOTES = [
    'After Razavi, "A 1.8 GHz CMOS Voltage-Controlled Oscillator" (ISSCC 1997), ported to 1.8 V. The tail (MT1) is a fixed mirror of ib.',
    'The coil centre tap p is set by a triode PMOS network to vdd: MP1, driven by vctrl through the native follower MFA, and MP0, always on;',
    'MCL would clamp p near 1.0 V (p stays above 1.11 V in the bench at ss). As vctrl rises MP1 turns off and p falls from 1.39 V to 1.27 V (tt).',
    'The varactor anodes (nfet_01v8, source and drain tied) are level-shifted copies of vctrl that rise as p falls:',
    'ah = a + 0.3 V, a = vctrl + 0.1 V, am = a - 0.27 V (res_high_po taps on the MFA follower), a2 = vctrl - 0.6 V (follower MFB).',
    'Each group is a bell of gain against vctrl; four bells about 0.3 V apart sum to a gain within 1.32:1 over 0.42-1.38 V at tt, ss and ff.',
    'MT2, gated by a2, holds the tail current as p falls and MT1 loses headroom. 4-bit binary MIM bank, differential, NMOS switched.',
    'Higher vctrl gives a higher frequency. Sizes were set with the vco bench at tt and checked at ss and ff (figures: vco bench, doc/notes/vco-*).',
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('io', 'xp'), ('io', 'xn'), ('io', 'p'), ('in', 'vctrl'),
         ('in', 'band3'), ('in', 'band2'), ('in', 'band1'), ('in', 'band0'), ('io', 'ib')]


def n(name, d, g, s, W, L, mult=1, why='', model='nfet_01v8'):
    return nfet(name, d, g, s, 'vss', W, L, mult, why, model)


def p(name, d, g, s, W, L, mult=1, why=''):
    return pfet(name, d, g, s, 'vdd', W, L, mult, why)


CU = 2.87    # bank unit: CU x CU um MIM
DNL = 0.18   # a bit's widening, in units, against the fixed pull and junction capacitance it carries

DEVICES = [
    # bias and tail
    n('MB0', 'ib', 'ib', 'vss', 4, 0.5, 1, 'ib diode: takes the 20 uA; unit of every mirror here'),
    n('MT1', 's', 'ib', 'vss', 4, 0.5, 130, 'tail: 130 units = 2.6 mA; 2.6 mA gives 1.0 V differential peak, wide bells'),
    n('MT2', 's', 'a2', 'vss', 4, 0.5, 2, 'second tail on a2: adds current at high vctrl, where p is low'),
    n('M1', 'xp', 'xn', 's', 3, 0.15, 8, 'pair: 24 um; gm well above 1/(270 ohm), the tank loss a side; starts in every band at ss'),
    n('M2', 'xn', 'xp', 's', 3, 0.15, 8, 'pair, as M1'),
    # node p
    p('MP1', 'p', 'a', 'vdd', 18, 0.3, 1, 'tuning triode: on a (vctrl + 0.1 V); off above vctrl = 0.8 V, so p moves at low vctrl'),
    p('MP0', 'p', 'vss', 'vdd', 25, 0.15, 1, 'fixed triode: sets p (1.28 V tt) once MP1 is off'),
    n('MCL', 'vdd', 'vdd', 'p', 20, 0.15, 1, 'clamp: p >= vdd - Vgs, about 1.0 V; keeps pair and tail headroom at ss',
      model='nfet_01v8_lvt'),
    # anode drive
    n('MFA', 'vdd', 'vctrl', 'a', 4, 0.5, 1, 'native follower: a = vctrl + 0.1 V over the whole 0.3-1.5 V range; small gate, light vctrl load',
      model='nfet_03v3_nvt'),
    res('R1', 'a', 'am', 7, why='tap: 6.8 kohm x 40 uA, am = a - 0.27 V'),
    n('MSA', 'am', 'ib', 'vss', 4, 0.5, 2, 'string sink, 40 uA: 20 uA through R0 from above, 20 uA from MFA'),
    n('MNU', 'pu', 'ib', 'vss', 4, 0.5, 1, '20 uA into the PMOS diode MPU0'),
    p('MPU0', 'pu', 'pu', 'vdd', 4, 0.5, 1, 'PMOS diode for the up current'),
    p('MPU1', 'ah', 'pu', 'vdd', 4, 0.5, 1, 'up current, 20 uA, into ah'),
    res('R0', 'ah', 'a', 12, why='tap: 15 kohm x 20 uA, ah = a + 0.3 V'),
    n('MFB', 'vdd', 'vctrl', 'a2', 14, 0.5, 1, 'low-Vt follower: a2 = vctrl - 0.6 V', model='nfet_01v8_lvt'),
    n('MSB', 'a2', 'ib', 'vss', 4, 0.5, 1, 'follower sink, 20 uA'),
]
# varactors: four groups, bells 0.3 V apart; L=0.5 for Q
for name, node, W, mult, why in [
        ('MV0', 'ah', 1.1, 2, 'varactor on ah: gain at the lowest vctrl (and at ff, where p is high)'),
        ('MV1', 'a', 2.05, 2, 'varactor on a: gain at 0.4-0.8 V'),
        ('MV2', 'am', 2.4, 2, 'varactor on am: gain at 0.7-1.1 V'),
        ('MV3', 'a2', 4.0, 2, 'varactor on a2: gain at 1.0-1.5 V; the largest, as the swing is smaller there')]:
    DEVICES += [n(name + 'p', node, 'xp', node, W, 0.5, mult, why + '; L=0.5 for Q'),
                n(name + 'n', node, 'xn', node, W, 0.5, mult, 'as ' + name + 'p, xn side')]
DEVICES += [
    n('MC1', 'vss', 'xp', 'vss', 5.2, 1, 23,
      'fixed MOS capacitor, inversion: centres the bank on 3.58 GHz; not a MIM, so the MIM corner moves only the bank'),
    n('MC2', 'vss', 'xn', 'vss', 5.2, 1, 23, 'fixed MOS capacitor, as MC1'),
]
# 4-bit binary bank: bit k is 2^k units a side, each unit widened by DNL/2^k
for k, bit in enumerate(['band0', 'band1', 'band2', 'band3']):
    m = 2 ** k
    w = round(CU * (1 + DNL / m), 2)
    DEVICES += [
        cap('CP%d' % k, 'xp', 'bp%d' % k, w, CU, m,
            'bank bit %d: %d unit(s) of %s um MIM a side, widened by %s/%d unit against the fixed pull and junction '
            'capacitance a bit carries; LSB step about 20 MHz' % (k, m, CU, DNL, m)),
        cap('CN%d' % k, 'xn', 'bn%d' % k, w, CU, m, 'bank bit %d, xn side' % k),
        n('MSW%d' % k, 'bp%d' % k, bit, 'bn%d' % k, 3.4, 0.15, 2 * m,
          'differential switch, W scaled with C so Ron x C is the same for every bit (estimated bit Q about 60)'),
        n('MDP%d' % k, 'bp%d' % k, bit, 'vss', 0.42, 0.5, 1, 'pull-down: on with the switch, holds its source at 0'),
        n('MDN%d' % k, 'bn%d' % k, bit, 'vss', 0.42, 0.5, 1, 'pull-down, xn side'),
        p('MUP%d' % k, 'bp%d' % k, bit, 'vdd', 0.42, 4, 1, 'weak pull-up when off: reverse-biases the switch junctions'),
        p('MUN%d' % k, 'bn%d' % k, bit, 'vdd', 0.42, 4, 1, 'weak pull-up, xn side'),
    ]


def main():
    write(__file__, 'vco_core', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
