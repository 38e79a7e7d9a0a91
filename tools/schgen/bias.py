"""bias: device table of the beta-multiplier current reference with start-up and vmid divider
(xschem/bias.sch)."""
from sch import nfet, pfet, res, write

TITLE = 'bias: beta multiplier (res_high_po) with start-up, four 20 uA PMOS outputs, vmid = vdd/2.'
NOTES = [
    'en high enables; en low: pb at vdd, nb at vss, divider open, no supply current.',
    "Outputs source into the users' diode-connected nfets; compliance 0 V to vdd-0.3 V (tt).",
]
PORTS = [('io', 'vdd'), ('io', 'vss'), ('in', 'en'), ('out', 'ib0'), ('out', 'ib1'), ('out', 'ib2'), ('out', 'ib3'),
         ('out', 'vmid')]


def pf(name, g, d, s, W, L, m, why):
    return pfet(name, d, g, s, 'vdd', W, L, m, why)


def nf(name, g, d, s, W, L, m, why):
    return nfet(name, d, g, s, 'vss', W, L, m, why)


DEVICES = [
    pf('MP2', 'pb', 'pb', 'vdd', 16, 2, 1, 'core PMOS diode, 10 uA; L=2 for matching and output resistance, W/L=8 keeps Vsd(sat) near 0.15 V'),
    pf('MP1', 'pb', 'nb', 'vdd', 16, 2, 1, 'core PMOS mirror 1:1 into MN1'),
    nf('MN1', 'nb', 'nb', 'vss', 4, 2, 1, 'core NMOS diode, 10 uA; L=2 for matching (4 x 2 um)'),
    nf('MN2', 'nb', 'pb', 'rs', 4, 2, 4, 'K=4 beside MN1: I = 2(1-1/sqrt K)^2 / (beta R^2)'),
    res('RS', 'rs', 'vss', 7.6, why='sets 10 uA in the core: about 8.5 k with its head, 84 mV across it at tt; '
                                   'I ~ 1/(mu R^2): mobility and res_high_po corners pull opposite ways'),
    pf('MO0', 'pb', 'ib0', 'vdd', 16, 2, 2, 'ib0 -> vco_core: 2 x core = 20 uA; flat to vdd-0.3 V'),
    pf('MO1', 'pb', 'ib1', 'vdd', 16, 2, 2, 'ib1 -> div2: 20 uA'),
    pf('MO2', 'pb', 'ib2', 'vdd', 16, 2, 2, 'ib2 -> dtc: 20 uA'),
    pf('MO3', 'pb', 'ib3', 'vdd', 16, 2, 2, 'ib3 -> cp: 20 uA'),
    pf('MSU1', 'enb', 'su', 'vdd', 0.42, 10, 1, 'start-up: weak pull-up (about 1 uA), on only while en is high; '
                                               'L=10, not 20: the L=20 bin stops ngspice at ss, 125 C (negative Pclm)'),
    nf('MSU2', 'nb', 'su', 'vss', 2, 2, 1, 'start-up: once the core runs it sinks ~5 uA and holds su near vss'),
    nf('MSU3', 'su', 'pb', 'nb', 1, 0.5, 1, 'start-up: with su high it pulls pb down and nb up out of the zero-current state'),
    nf('MSU4', 'enb', 'su', 'vss', 0.42, 0.15, 1, 'start-up off while disabled'),
    pf('MPD', 'en', 'pb', 'vdd', 0.42, 0.15, 1, 'disable: en low ties pb to vdd, all PMOS off'),
    nf('MND', 'enb', 'nb', 'vss', 0.42, 0.15, 1, 'disable: en low ties nb to vss'),
    pf('MI1', 'en', 'enb', 'vdd', 0.84, 0.15, 1, 'en inverter'),
    nf('MI2', 'en', 'enb', 'vss', 0.42, 0.15, 1, 'en inverter'),
    pf('MPV', 'enb', 'vtop', 'vdd', 4, 0.15, 1, 'vmid divider switch, W=4: its on-resistance leaves vmid 1.5 % under vdd/2 (0.887 V at tt)'),
    res('RV1', 'vtop', 'vmid', 31, why='vmid divider top, ~32 k: 2 x 32 k gives a 16 k source, 16 k x 13 pF = 0.21 us'),
    res('RV2', 'vmid', 'vss', 31, why='vmid divider bottom, same resistor as RV1 so vmid = vdd/2 at every corner'),
]


def main():
    write(__file__, 'bias', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
