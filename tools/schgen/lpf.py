"""lpf: device table of the passive third-order loop filter (xschem/lpf.sch)."""
from sch import nfet, res, cap, write

TITLE = 'lpf: loop filter'
NOTES = [
    'Passive third-order loop filter: R1 C1 series and C2 at cpout, then R3 C3 to vctrl.',
    'Zero 1/(2 pi R1 C1) = 0.40 MHz; C1/C2 = 23; R3 (C3 + 30 fF) alone 19 MHz; the sections interact: fitted poles 7.3 and 25.5 MHz at tt.',
    'R1 is built of the unit (res_high_po_1p41, L = 32.6 um) that the pump uses for Rref.',
    'preset high ties vctrl and C1 to vmid through NMOS switches.',
]
PORTS = [('io', 'vss'), ('io', 'cpout'), ('out', 'vctrl'), ('in', 'preset'), ('in', 'vmid')]

LU = 32.6  # same unit as the pump's Rref: res_high_po_1p41, L = 32.6 um, ~7.75 kOhm
R = 'res_high_po_1p41'

DEVICES = [
    res('R1a', 'cpout', 'r1a', LU, why='R1 = 4 units = 31 kOhm: zero at bandwidth/5', model=R),
    res('R1b', 'r1a', 'r1b', LU, why='R1 unit; the pump Rref is 2 such units', model=R),
    res('R1c', 'r1b', 'r1c', LU, why='R1 unit', model=R),
    res('R1d', 'r1c', 'nc1', LU, why='R1 unit', model=R),
    cap('C1', 'nc1', 'vss', 40, 40, 4, 'C1 = 4 x 3.23 pF = 12.9 pF'),
    cap('C2', 'cpout', 'vss', 16.1, 16.1, 1,
        'C2 = 0.531 pF; with 26 fF of R1 and R3 poly-to-substrate, 0.557 pF = C1/23'),
    res('R3', 'cpout', 'vctrl', 315, why='R3 = 75 kOhm: third pole at 10 x bandwidth', model=R),
    cap('C3', 'vctrl', 'vss', 5.15, 5.15, 1,
        'C3 = 57 fF; with 24 fF of R3 poly-to-substrate and the 30 fF oscillator input, 0.11 pF'),
    nfet('MS1', 'vctrl', 'preset', 'vmid', 'vss', 4, 0.15, 1,
         'preset switch on vctrl: only an NMOS (no vdd here); Vgs 0.9 V at vmid'),
    nfet('MS2', 'nc1', 'preset', 'vmid', 'vss', 8, 0.15, 1,
         'preset switch on C1: a few kOhm, 13 pF settles in about 0.1 us'),
]


def main():
    write(__file__, 'lpf', TITLE, PORTS, DEVICES, NOTES)


if __name__ == '__main__':
    main()
