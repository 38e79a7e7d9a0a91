# layout: fingers narrower than the schematic's move the simulated core

**Seen.** The first drawing that passed DRC and LVS drew the tail MT1 (130 x 4/0.5) as
52 fingers of 10 um, and the single fingers of the PMOS network and clamp (MP0 25/0.15, MP1
18/0.3, MCL 20/0.15) and of the follower MFB (14/0.5) as 2.5-3.5 um fingers. LVS matched, since it
compares each device's total width. The vco bench on that extracted core (scratch copy with the
layout key on vco_core and the bench's load at 25 fF a side; `signoff sim signoff/tanktune.toml
vco --corner tt`, 405 s user) gave idd 2.914 mA against the schematic's 2.656 mA. On the schematic
alone, the network and MFB split into the drawn fingers (scratch netlist, same bench, 92 s user)
moved Kvco from 47.2-70.3 to 50.2-75.8 MHz/V (ratio 1.20 to 1.27).

**Cause.** The kit's models are binned by finger width: a 10 um finger of the tail mirror is not
a 4 um finger of its reference MB0, so the mirror ratio moved, and the network's narrow fingers
conduct differently from the wide single ones the schematic was sized with.

**Fix.** Each device is drawn in the schematic's finger width: MT1 as 130 fingers of 4 um in four
devices (33/32/32/33), MP0/MP1/MCL/MFB as single fingers with metal-2 straps and vias every 2 um
along their stripes. The extracted netlist now lists every device at the
schematic's finger width (`signoff extract`, 72 devices), and the vco bench on the extracted core
(same scratch form, 598 s user) gives idd 2.729 mA; its frequencies are in the note
"layout: the drawn core runs below its schematic".
