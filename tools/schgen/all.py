"""Regenerates every xschem leaf (xschem/*.sch) from the device tables in tools/schgen/.
Run from anywhere: python3 tools/schgen/all.py (the Makefile's `schematics` target)."""
import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

# cell scripts and the schematics each writes
SCRIPTS = {
    'vco_core': ['vco_core'],
    'div2': ['div2'],
    'lobuf': ['lobuf'],
    'presc': ['presc23', 'pscnt'],
    'dtc': ['dtc'],
    'pfd': ['pfd'],
    'cp': ['cp'],
    'lpf': ['lpf'],
    'bias': ['bias'],
    'saff': ['saff'],
}

if __name__ == '__main__':
    for script, cells in SCRIPTS.items():
        importlib.import_module(script).main()
        print('tools/schgen/%s.py -> %s' % (script, ' '.join('xschem/%s.sch' % c for c in cells)))
    # every leaf under xschem/ must come from a table here
    made = {c for cells in SCRIPTS.values() for c in cells}
    found = {f[:-4] for f in os.listdir(os.path.join(os.path.dirname(os.path.dirname(HERE)), 'xschem'))
             if f.endswith('.sch')}
    if found - made:
        sys.exit('no generator for: ' + ' '.join(sorted(found - made)))
