# dtc: range trim too narrow across corners

Seen: with 0.5/1 µm mirror units and trim legs of 16, 8 and 4 units on 89 fixed (89–117), the
ff run chose rtrim 7 and still gave a 519 ps full scale (row dtc_range: 572 ps at least); a
scratch run at ss gave 1019 ps at rtrim 3.

Cause: the full scale goes as vdd · C_unit / I. Cap and supply move it by −6 % at ff and +6 % at
ss, but the mirror moved it far more: the 0.5/1 µm units ran at about 0.5 V of overdrive, so the
output devices sat close to the edge of saturation under x (about 0.6 V at ss, with the
cascode gate at vdd) while the diode sat at 1.2 V; the ratio fell at ss and rose at ff.

Fix: 1/1 µm units (overdrive about 0.35 V), a wider cascode (64/0.3 µm) that lifts x, and
trim legs of 32, 16 and 8 units on 70 fixed (70–126 units, 8 % steps). Scratch runs at
rtrim 3: 692 ps at ss, 443 ps at ff, 569 ps at tt, all inside the range that the trim can
bring to 572–700 ps. Results at each corner are in the report.
