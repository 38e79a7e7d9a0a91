"""presc23 and pscnt: device tables of the TSPC 2/3 prescaler and its program/swallow counter
(xschem/presc23.sch, xschem/pscnt.sch)."""
from sch import nfet, pfet, write


def n(name, d, g, s, W, why=''):
    return nfet(name, d, g, s, 'vss', W, 0.15, 1, why)


def p(name, d, g, s, W, why=''):
    return pfet(name, d, g, s, 'vdd', W, 0.15, 1, why)


def inv(name, a, y, wp, wn, why):
    return [p('MP' + name, y, a, 'vdd', wp, why), n('MN' + name, y, a, 'vss', wn)]


def tspc(f, clk, gate, ins, q, sz, why):
    """Positive-edge TSPC flop (9T form) with its first stage a clocked gate:
    gate 'inv': X = !in; 'nand': X = !(in1 in2); 'nor': X = !(in1 + in2).
    q is the stage-3 output: q = X sampled at the rising clock edge.
    sz: (clock pmos, data pmos, data nmos, stage-2 pmos, stage-2 nmos, stage-3 pmos, stage-3 nmos);
    why: the reasons of stage 1, 2 and 3."""
    x, y, p1, n1, n2, n3 = (f + '_x', f + '_y', f + '_p1', f + '_n1', f + '_n2', f + '_n3')
    wpc, wpd, wnd, wp2, wn2, wp3, wn3 = sz
    d = []
    # clock pmos next to x: while clk is high, x is cut off from the pull-up stack's inner
    # nodes, so a data input falling then cannot share their charge onto x (doc/notes).
    if gate == 'inv':
        d += [p('MP%sa' % f, p1, ins[0], 'vdd', wpd),
              n('MN%sa' % f, x, ins[0], 'vss', wnd)]
    elif gate == 'nand':
        d += [p('MP%sa' % f, p1, ins[0], 'vdd', wpd),
              p('MP%sb' % f, p1, ins[1], 'vdd', wpd),
              n('MN%sa' % f, x, ins[0], n1, wnd),
              n('MN%sb' % f, n1, ins[1], 'vss', wnd)]
    elif gate == 'nor':
        d += [p('MP%sa' % f, n1, ins[0], 'vdd', wpd),
              p('MP%sb' % f, p1, ins[1], n1, wpd),
              n('MN%sa' % f, x, ins[0], 'vss', wnd),
              n('MN%sb' % f, x, ins[1], 'vss', wnd)]
    d += [p('MP%sc' % f, x, clk, p1, wpc, why[0]),
          p('MP%se' % f, y, clk, 'vdd', wp2, why[1]),
          n('MN%se' % f, y, x, n2, wn2),
          n('MN%sf' % f, n2, clk, 'vss', wn2),
          p('MP%so' % f, q, y, 'vdd', wp3, why[2]),
          n('MN%so' % f, q, y, n3, wn3),
          n('MN%sp' % f, n3, clk, 'vss', wn3)]
    return d


# ---------------- presc23 ----------------
PRESC_NOTES = [
    'presc23: TSPC divide-by-2/3. mc high: divide by 3; mc low: divide by 2 (both on rising edges of ck).',
    'FF1: a <= NAND(a, b); FF2: b <= NAND(!a, mc) = a OR !mc. mc low keeps b high and a toggles (2);',
    'mc high gives the cycle (a,b) = 11 -> 01 -> 10 -> 11 (3). out = a buffered; out rises on the ck edge where a rises.',
    'mc is sampled by FF2 on that same ck edge (the one where out rises): it sets the length of the out cycle that edge starts.',
    'mc must therefore settle between (out rising + hold) and (next out rising - setup), i.e. within 2 ck periods less setup.',
    'ck: CMOS 0/vdd from the feed LO buffer, 1.75-1.84 GHz (correct to 1.93 GHz at ss). out: CMOS, about 20 fF of counter load.',
]
PRESC_PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'ck'), ('in', 'mc'), ('out', 'out')]
PS = (2, 2, 1.2, 1.5, 1.5, 2, 1)   # prescaler flop sizes, in the order of tspc()'s sz
PRESC = []
PRESC += tspc('ff1', 'ck', 'nand', ['a', 'b'], 'a', PS,
              ['FF1 stage 1: clocked NAND(a,b), transparent while ck low; pmos 2/0.15 so x rises within half a period at ss 1.93 GHz',
               'FF1 stage 2: precharge/evaluate; nmos 1.5 so y falls fast at ck rising, shortening the dip on a when a stays high',
               'FF1 stage 3: a = x sampled at ck rising; nmos 1.0 kept weaker than stage 2 to keep the a-high dip above inverter threshold'])
PRESC += tspc('ff2', 'ck', 'nand', ['abar', 'mc'], 'b', PS,
              ['FF2 stage 1: clocked NAND(abar,mc); b = a OR !mc: mc low holds b high (divide by 2); sizes as FF1',
               'FF2 stage 2: as FF1', 'FF2 stage 3: as FF1'])
PRESC += inv('ia', 'a', 'abar', 1.5, 0.75, 'abar = !a: feeds FF2 and the output buffer; small to load a lightly')
PRESC += inv('io', 'abar', 'out', 3, 1.5, "out = a: drives the counter's five clock inputs (about 20 fF); 30-50 ps edges")

# ---------------- pscnt ----------------
PSCNT_NOTES = [
    'pscnt: program/swallow counter for the 2/3 prescaler, P = 7, S = mod (0, 1, 2): N = 2P + S = 14, 15, 16 ck periods.',
    'Program counter: 4-flop Johnson ring on ckin (prescaler out) with NOR feedback, 7 states 1000 1100 1110 0111 0011 0001 0000;',
    'self-starting from every one of the 16 states. div high for states 1000-1110 (3 prescaler cycles, 6 ck), low for 4 (8-10 ck).',
    'Swallow: mc = 1 in state 0011 if S = 2 and in 0001 if S >= 1; the prescaler applies mc one cycle later,',
    'so the last one or two prescaler cycles of the period divide by 3.',
    'mod[1:0] is sampled once a period, on q1 falling (entering 0011): 7 ck periods plus about 0.2 ns after div rises (4.0 ns at 1.84 GHz, tt),',
    'and held for the division that ends at the next div rising edge. mod = 3 acts as 2.',
    'div = q0 retimed by a TSPC flop on ck and buffered: its rising edge follows a ck rising edge by the flop and buffer delay only.',
]
PSCNT_PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'ck'), ('in', 'ckin'), ('in', 'mod1'), ('in', 'mod0'),
               ('out', 'mc'), ('out', 'div')]
CS = (1, 1, 0.65, 0.84, 0.84, 1, 0.65)   # counter flops (run at <= 1 GHz)
RS = (2, 2, 1.2, 1.5, 1.5, 2, 1)         # retime flop on ck: prescaler sizes
CW = ['stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz',
      'stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss',
      'stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input']
PSCNT = []
PSCNT += tspc('f0', 'ckin', 'nor', ['q2', 'q3'], 'q0', CS,
              ['F0, Johnson head: q0 <= NOR(q2,q3), the odd-length (7-state) feedback; ' + CW[0], CW[1], CW[2]])
PSCNT += inv('i0', 'q0', 'q0b', 0.84, 0.42, 'q0b for the shift into F1')
PSCNT += tspc('f1', 'ckin', 'inv', ['q0b'], 'q1', CS, ['F1: q1 <= q0; ' + CW[0], CW[1], CW[2]])
PSCNT += inv('i1', 'q1', 'q1b', 0.84, 0.42, 'q1b: shift into F2, clock of the mod flops, mc decode')
PSCNT += tspc('f2', 'ckin', 'inv', ['q1b'], 'q2', CS, ['F2: q2 <= q1; ' + CW[0], CW[1], CW[2]])
PSCNT += inv('i2', 'q2', 'q2b', 0.84, 0.42, 'q2b: shift into F3 and mc decode')
PSCNT += tspc('f3', 'ckin', 'inv', ['q2b'], 'q3', CS, ['F3: q3 <= q2; ' + CW[0], CW[1], CW[2]])
PSCNT += tspc('fm1', 'q1b', 'inv', ['mod1'], 'm1b', CS,
              ['mod1 flop: clocked by q1b rising (q1 falls once a period, entering state 0011): the reload sample, '
               '7 ck after div rises; ' + CW[0], CW[1], CW[2]])
PSCNT += inv('im1', 'm1b', 'm1', 0.84, 0.42, 'm1 = mod1 held for the period')
PSCNT += tspc('fm0', 'q1b', 'inv', ['mod0'], 'm0b', CS, ['mod0 flop: same reload sample; ' + CW[0], CW[1], CW[2]])
PSCNT += inv('im0', 'm0b', 'm0', 0.84, 0.42, 'm0 = mod0 held for the period')
# mc = q3 & q1b & (m1 | q2b & m0): states 0011 (mc = m1) and 0001 (mc = m1|m0)
PSCNT += [
    n('MNc1', 'mcb', 'q3', 'c1', 1, 'mc decode: mcb = !(q3 q1b (m1 + q2b m0)); 4-high nmos stack at 1 um, settles within 2 ck'),
    n('MNc2', 'c1', 'q1b', 'c2', 1),
    n('MNc3', 'c2', 'm1', 'vss', 1),
    n('MNc4', 'c2', 'q2b', 'c3', 1),
    n('MNc5', 'c3', 'm0', 'vss', 1),
    p('MPc1', 'mcb', 'q3', 'vdd', 1, 'pull-up: q3 | q1b | m1 series (q2b | m0)'),
    p('MPc2', 'mcb', 'q1b', 'vdd', 1),
    p('MPc3', 'c4', 'm1', 'vdd', 1),
    p('MPc4', 'mcb', 'q2b', 'c4', 1),
    p('MPc5', 'mcb', 'm0', 'c4', 1),
]
PSCNT += inv('imc', 'mcb', 'mc', 1, 0.5, "mc out to the prescaler's FF2 (one NAND input)")
PSCNT += tspc('fr', 'ck', 'inv', ['q0'], 'rb', RS,
              ['retime flop on ck: rb <= !q0 at ck rising; prescaler sizes (clocked at the LO rate, 30-40 ps edges)',
               'retime stage 2: 1.5 um nmos, y falls fast at ck rising: the stage-3 dip on rb shows at div as under 0.1 V (bench, 20 fF)',
               'retime stage 3: 2.0/1.0 um drives the div inverter (3.0/1.5 um)'])
PSCNT += inv('id', 'rb', 'div', 3, 1.5, 'div = q0 retimed; 3.0/1.5 um drives the dtc input (bench: 20 fF); ck to div 100 ps at tt')


def main():
    write(__file__, 'presc23', PRESC_NOTES[0], PRESC_PORTS, PRESC, PRESC_NOTES[1:])
    write(__file__, 'pscnt', PSCNT_NOTES[0], PSCNT_PORTS, PSCNT, PSCNT_NOTES[1:])


if __name__ == '__main__':
    main()
