"""dtc: device table of the constant-slope digital-to-time converter (xschem/dtc.sch)."""
from sch import nfet, pfet, cap, write

TITLE = 'dtc: constant-slope digital-to-time converter'
NOTES = [
    'in rising releases the ramp reset, steps the MIM DAC bottom plates by code and starts a 2 mA mirror sink;',
    'out rises when r falls through the threshold inverter. delay = 0.81 ns + code x 2.43 ps at tt, rtrim 4 (bench dtc).',
    'Code is read only while in is low; change it at least 3 ns (4.8 ns at ss) before the in edge.',
]
PORTS = ([('io', 'vdd'), ('io', 'vss'), ('in', 'in'), ('out', 'out')]
         + [('in', 'code%d' % b) for b in range(7, -1, -1)]
         + [('in', 'rtrim%d' % b) for b in range(2, -1, -1)] + [('io', 'ib')])


def n(name, d, g, s, W, L, mult=1, why=''):
    return nfet(name, d, g, s, 'vss', W, L, mult, why)


def p(name, d, g, s, W, L, mult=1, why=''):
    return pfet(name, d, g, s, 'vdd', W, L, mult, why)


def inv(name, a, y, wn, wp, L=0.15, why=''):
    return [n(name + 'n', y, a, 'vss', wn, L, why=why), p(name + 'p', y, a, 'vdd', wp, L)]


NBASE = 70   # sink units always on (20 uA each)
LM = 1       # mirror unit: W = 1, L = LM
WI6 = 6      # casg NOR: NMOS width; its PMOS are 4 x

DEVICES = []
# --- input chain ---
DEVICES += inv('I1', 'in', 'inb1', 2, 4, why='in buffer: about 6 fF on the divider output')
DEVICES += inv('I2', 'inb1', 'ind', 8, 16, why='ind: drives the 24 um reset PMOS; releases reset')
DEVICES += inv('I3', 'ind', 'inb2', 3, 6, why='inb2 one stage after ind: DAC steps only once reset is off; drives 8 NANDs')
DEVICES += inv('I4', 'inb2', 'ind2', 1, 2, why='two stages of delay: the sink starts after the DAC step has settled')
DEVICES += inv('I5', 'ind2', 'inb3', 2, 4)
# cascode gate: casg = NOR(inb3, stp)
DEVICES += [
    n('I6na', 'casg', 'inb3', 'vss', WI6, 0.15,
      why='casg = NOR(inb3, stp): sink on after the step, off about 100 ps after the crossing (stop)'),
    n('I6nb', 'casg', 'stp', 'vss', 1, 0.15),
    p('I6pb', 'cu', 'stp', 'vdd', 4 * WI6, 0.15, why='series pull-up sized for 130 fF of cascode gate in 50 ps'),
    p('I6pa', 'casg', 'inb3', 'cu', 4 * WI6, 0.15),
]
DEVICES += inv('S1', 't1', 'stpb', 0.42, 0.84, why='stop delay: two minimum inverters after t1 park r ~0.15 V under the trip')
DEVICES += inv('S2', 'stpb', 'stp', 0.42, 0.84)
# --- reset ---
DEVICES += [p('MRS', 'r', 'ind', 'vdd', 24, 0.15,
              why='reset: 24 um gives 0.15 ns on 1.5 pF, r settles to 1e-5 within the 2 ns low time of in')]
# --- current reference and sink ---
DEVICES += [
    n('MR', 'ib', 'ib', 'vss', 1, LM,
      why='reference diode: 20 uA from bias, one 1/1 unit (long L against flicker, Vov ~0.35 V), pin at ~1.0 V'),
    n('RF1', 'ib', 'vdd', 'ibm1', 0.42, 10,
      why='filter: four triode nfets 0.42/10 (about 1 MOhm) with the 14 pF decap, corner ~10 kHz: stops diode and bias noise (x100 in current)'),
    n('RF2', 'ibm1', 'vdd', 'ibm2', 0.42, 10),
    n('RF3', 'ibm2', 'vdd', 'ibm3', 0.42, 10),
    n('RF4', 'ibm3', 'vdd', 'ibf', 0.42, 10),
    n('CB', 'vss', 'ibf', 'vss', 10, 10, 16,
      why='14 pF MOS decap on the mirror gates: takes the channel charge of each switch; the kicks cancel within a cycle'),
    n('MSW', 'r', 'casg', 'x', 64, 0.3,
      why='switched cascode 64/0.3 (gate 0 / vdd): holds x at ~0.7 V so I is flat for r from 1.0 to 1.8 V'),
    n('MO', 'x', 'ibf', 'vss', 1, LM, NBASE,
      why='sink: 70 + 56 trim units of 20 uA (about 2 mA at tt); 1/1 units: Vdsat ~0.35 V under x ~0.7 V at ss'),
    n('MO2', 'x', 'ibf', 's2', 1, LM, 32,
      why='trim legs: 32, 16, 8 units on when the rtrim bit is 0 (70 to 126 units, 8 % steps)'),
    n('MO1', 'x', 'ibf', 's1', 1, LM, 16),
    n('MO0', 'x', 'ibf', 's0', 1, LM, 8),
    n('MT2', 's2', 'rtb2', 'vss', 16, 0.15, why='static leg switches: < 10 mV drop'),
    n('MT1', 's1', 'rtb1', 'vss', 8, 0.15),
    n('MT0', 's0', 'rtb0', 'vss', 4, 0.15),
]
for b in (2, 1, 0):
    DEVICES += inv('IT%d' % b, 'rtrim%d' % b, 'rtb%d' % b, 0.42, 0.84,
                   why='rtrim up -> fewer units -> longer full scale' if b == 2 else '')
# --- ramp capacitor and DAC ---
DEVICES += [cap('CF', 'r', 'vss', 20.5, 20.5,
                why='fixed ramp cap (0.85 pF): code-0 start ~0.25 V above the trip, so every crossing follows the step and the sink start')]
for b in range(7, -1, -1):
    DEVICES += [cap('C%d' % b, 'r', 'bp%d' % b, 1, 1, 2 ** b,
                    why='DAC: binary MIM units at the minimum 1 x 1 um (2.6 fF)' if b == 7 else '')]
WO = {7: 24, 6: 12, 5: 6, 4: 3, 3: 1.5, 2: 0.75, 1: 0.42, 0: 0.42}         # plate driver, scaled with the bit
WG = {7: 4, 6: 2, 5: 1, 4: 0.84, 3: 0.84, 2: 0.84, 1: 0.84, 0: 0.84}       # its NAND
for b in range(7, -1, -1):
    DEVICES += inv('B%dC' % b, 'code%d' % b, 'cb%d' % b, 0.42, 0.42,
                   why='bp = NOT NAND(inb2, NOT code): code 0 -> bp high in reset; all bp low while in is high (code ignored)'
                   if b == 7 else '')
    DEVICES += [
        n('B%dG1' % b, 'g%d' % b, 'inb2', 'm%d' % b, WG[b], 0.15),
        n('B%dG2' % b, 'm%d' % b, 'cb%d' % b, 'vss', WG[b], 0.15),
        p('B%dG3' % b, 'g%d' % b, 'inb2', 'vdd', WG[b], 0.15),
        p('B%dG4' % b, 'g%d' % b, 'cb%d' % b, 'vdd', WG[b], 0.15),
    ]
    DEVICES += inv('B%dO' % b, 'g%d' % b, 'bp%d' % b, WO[b], WO[b],
                   why='plate driver scaled with the bit: 30 ps step, settles a code change in reset within 1.5 ns'
                   if b == 7 else '')
# --- threshold inverter and buffer ---
DEVICES += inv('T1', 'r', 't1', 2, 1,
               why='threshold inverter 2/1: trip ~0.6 V, 0.4 V under the code-0 start, so low codes cross after the sink start transient')
DEVICES += inv('T2', 't1', 't2', 1, 2)
DEVICES += inv('T3', 't2', 'out', 3, 6, why='out: drives 50 fF in 25 ps')


def main():
    write(__file__, 'dtc', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
