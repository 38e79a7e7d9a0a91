v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: NMOS cross-coupled LC oscillator core, constant-gain tuning (the coil is outside: spice/coil.spice)} -400 -620 0 0 0.6 0.6 {}
T {After Razavi, "A 1.8 GHz CMOS Voltage-Controlled Oscillator" (ISSCC 1997), ported to 1.8 V. The tail (MT1) is a fixed mirror of ib.} -400 -520 0 0 0.3 0.3 {}
T {The coil centre tap p is set by a triode PMOS network to vdd: MP1, driven by vctrl through the native follower MFA, and MP0, always on;} -400 -470 0 0 0.3 0.3 {}
T {MCL clamps p near 1.0 V (p reaches it only at ss, -40 C, with 27 uA of ib or more). MP1 is small: as vctrl rises it turns off and p falls only 40-80 mV (1.47 to 1.42 V at tt).} -400 -420 0 0 0.3 0.3 {}
T {The varactor anodes (nfet_01v8, source and drain tied) are level-shifted copies of vctrl that rise as p falls:} -400 -370 0 0 0.3 0.3 {}
T {ah = a + 0.6 V, a = vctrl + 0.1 V, am = a - 0.27 V (res_high_po taps on the MFA follower; the taps' I x R at 20 uA of ib), a2 = vctrl - 0.6 V (follower MFB).} -400 -320 0 0 0.3 0.3 {}
T {Each group is a bell of gain against vctrl; four bells about 0.3 V apart sum to a gain within 1.5:1 over 0.42-1.38 V at every corner, ib from the bias block (1.75:1 in bands 0, 14, 15 with ib anywhere in 15-27 uA).} -400 -270 0 0 0.3 0.3 {}
T {MT2, gated by a2, holds the tail current as p falls and MT1 loses headroom. 4-bit binary MIM bank, differential, NMOS switched.} -400 -220 0 0 0.3 0.3 {}
T {Higher vctrl gives a higher frequency. Sizes were set with the vco bench at tt and checked at ss, ff and the crossings of the bias current's spread (figures: vco bench, doc/notes/vco-*).} -400 -170 0 0 0.3 0.3 {}
T {ib diode: takes the 20 uA; unit of every mirror here; the mirrors take its gate through the filter RF1-RF4, CF (node ibf)} 220 -10 0 0 0.3 0.3 {}
T {tail: 130 units = 2.6 mA; 2.6 mA gives 1.0 V differential peak, wide bells; gate on ibf, the filtered diode gate} 220 150 0 0 0.3 0.3 {}
T {second tail on a2: adds current at high vctrl, where p is low} 220 310 0 0 0.3 0.3 {}
T {pair: 24 um; gm well above 1/(270 ohm), the tank loss a side; starts in every band at ss} 220 470 0 0 0.3 0.3 {}
T {pair, as M1} 220 630 0 0 0.3 0.3 {}
T {tuning triode on a (vctrl + 0.1 V), 12 um: p moves little, so the bells set the gain; at 18 um p fell steeply where the PMOS is weak and ib high (ss, -40 C), and band 0's gain peaked at low vctrl} 220 790 0 0 0.3 0.3 {}
T {fixed triode, 30 um: sets p (1.42 V tt) once MP1 is off; wide, so p stays up at ss, -40 C, where ib is high and the PMOS weak} 220 950 0 0 0.3 0.3 {}
T {clamp: p >= vdd - Vgs, about 1.0 V; keeps pair and tail headroom at ss} 220 1110 0 0 0.3 0.3 {}
T {native follower: a = vctrl + 0.1 V over the whole 0.3-1.5 V range; small gate, light vctrl load} 220 1270 0 0 0.3 0.3 {}
T {tap: 6.8 kohm x 40 uA, am = a - 0.27 V} 220 1430 0 0 0.3 0.3 {}
T {string sink, 40 uA: 20 uA through R0 from above, 20 uA from MFA} 220 1590 0 0 0.3 0.3 {}
T {20 uA into the PMOS diode MPU0} 220 1750 0 0 0.3 0.3 {}
T {PMOS diode for the up current} 220 1910 0 0 0.3 0.3 {}
T {up current, 20 uA, into ah} 220 2070 0 0 0.3 0.3 {}
T {tap: 30 kohm x 20 uA, ah = a + 0.6 V: the ah bell lies where p is highest (ff, high R and C, low ib)} 220 2230 0 0 0.3 0.3 {}
T {low-Vt follower: a2 = vctrl - 0.6 V} 220 2390 0 0 0.3 0.3 {}
T {follower sink, 20 uA} 220 2550 0 0 0.3 0.3 {}
T {varactor on ah: the gain at the lowest vctrl where p is high (ff, high R and C, low ib); 4.4 um, as the largest bell share at 0.42 V; L=0.5 for Q} 220 2710 0 0 0.3 0.3 {}
T {as MV0p, xn side} 220 2870 0 0 0.3 0.3 {}
T {varactor on a: gain at 0.4-0.8 V; L=0.5 for Q} 220 3030 0 0 0.3 0.3 {}
T {as MV1p, xn side} 1420 -10 0 0 0.3 0.3 {}
T {varactor on am: gain at 0.7-1.1 V; L=0.5 for Q} 1420 150 0 0 0.3 0.3 {}
T {as MV2p, xn side} 1420 310 0 0 0.3 0.3 {}
T {varactor on a2: gain at 1.0-1.5 V; the largest, as the swing is smaller there; L=0.5 for Q} 1420 470 0 0 0.3 0.3 {}
T {as MV3p, xn side} 1420 630 0 0 0.3 0.3 {}
T {fixed MOS capacitor, inversion: centres the range on 3.59 GHz with the drawn core's own wiring and fringe (about 90 fF a side, extracted), so 4.75 um fingers (5.2 before the core was drawn); not a MIM, so the MIM corner moves only the bank} 1420 790 0 0 0.3 0.3 {}
T {fixed MOS capacitor, as MC1} 1420 950 0 0 0.3 0.3 {}
T {bank bit 0: 1 unit(s) of 2.87 um MIM a side, widened by 0.18/1 unit against the fixed pull and junction capacitance a bit carries; LSB step about 20 MHz; widths 10 % up when the core was drawn, so the range still spans its corners above the lower fixed capacitance} 1420 1110 0 0 0.3 0.3 {}
T {bank bit 0, xn side} 1420 1270 0 0 0.3 0.3 {}
T {differential switch, W scaled with C so Ron x C is the same for every bit (estimated bit Q about 60)} 1420 1430 0 0 0.3 0.3 {}
T {pull-down: on with the switch, holds its source at 0} 1420 1590 0 0 0.3 0.3 {}
T {pull-down, xn side} 1420 1750 0 0 0.3 0.3 {}
T {weak pull-up when off: reverse-biases the switch junctions} 1420 1910 0 0 0.3 0.3 {}
T {weak pull-up, xn side} 1420 2070 0 0 0.3 0.3 {}
T {bank bit 1: 2 unit(s) of 2.87 um MIM a side, widened by 0.18/2 unit against the fixed pull and junction capacitance a bit carries; LSB step about 20 MHz; widths 10 % up when the core was drawn, so the range still spans its corners above the lower fixed capacitance} 1420 2230 0 0 0.3 0.3 {}
T {bank bit 1, xn side} 1420 2390 0 0 0.3 0.3 {}
T {differential switch, W scaled with C so Ron x C is the same for every bit (estimated bit Q about 60)} 1420 2550 0 0 0.3 0.3 {}
T {pull-down: on with the switch, holds its source at 0} 1420 2710 0 0 0.3 0.3 {}
T {pull-down, xn side} 1420 2870 0 0 0.3 0.3 {}
T {weak pull-up when off: reverse-biases the switch junctions} 1420 3030 0 0 0.3 0.3 {}
T {weak pull-up, xn side} 3120 -10 0 0 0.3 0.3 {}
T {bank bit 2: 4 unit(s) of 2.87 um MIM a side, widened by 0.18/4 unit against the fixed pull and junction capacitance a bit carries; LSB step about 20 MHz; widths 10 % up when the core was drawn, so the range still spans its corners above the lower fixed capacitance} 3120 150 0 0 0.3 0.3 {}
T {bank bit 2, xn side} 3120 310 0 0 0.3 0.3 {}
T {differential switch, W scaled with C so Ron x C is the same for every bit (estimated bit Q about 60)} 3120 470 0 0 0.3 0.3 {}
T {pull-down: on with the switch, holds its source at 0} 3120 630 0 0 0.3 0.3 {}
T {pull-down, xn side} 3120 790 0 0 0.3 0.3 {}
T {weak pull-up when off: reverse-biases the switch junctions} 3120 950 0 0 0.3 0.3 {}
T {weak pull-up, xn side} 3120 1110 0 0 0.3 0.3 {}
T {bank bit 3: 8 unit(s) of 2.87 um MIM a side, widened by 0.18/8 unit against the fixed pull and junction capacitance a bit carries; LSB step about 20 MHz; widths 10 % up when the core was drawn, so the range still spans its corners above the lower fixed capacitance} 3120 1270 0 0 0.3 0.3 {}
T {bank bit 3, xn side} 3120 1430 0 0 0.3 0.3 {}
T {differential switch, W scaled with C so Ron x C is the same for every bit (estimated bit Q about 60)} 3120 1590 0 0 0.3 0.3 {}
T {pull-down: on with the switch, holds its source at 0} 3120 1750 0 0 0.3 0.3 {}
T {pull-down, xn side} 3120 1910 0 0 0.3 0.3 {}
T {weak pull-up when off: reverse-biases the switch junctions} 3120 2070 0 0 0.3 0.3 {}
T {weak pull-up, xn side} 3120 2230 0 0 0.3 0.3 {}
T {tail gate filter: the ib diode MB0's flicker reached the 2.6 mA tail x130 through the mirror and moved p, the node this oscillator tunes by (doc/notes/noise-osc-tail-flicker.md)} 4600 -300 0 0 0.4 0.4 {}
T {RF1-RF4 (four triode nfets, 1.3 Mohm at tt) into CF (3.6 pF) plus the mirror gates (about 1.5 pF): corner about 25 kHz (21 ss, 29 ff), so every mirror on ibf (MT1, MSA, MNU, MSB) sees the diode's and the incoming bias's noise only below it} 4600 -220 0 0 0.3 0.3 {}
T {filter resistor: triode nfet 0.42/10, gate at vdd, 0.32 Mohm at 0.75 V (0.38 ss, 0.27 ff); no dc current, so no flicker; as the dtc leaf's filter. Not xhigh_po: a chain of those stopped the op's first Newton step at ss (kit's body-resistor expression overflowed, doc/notes/noise-osc-tail-flicker.md)} 4820 -10 0 0 0.3 0.3 {}
T {filter resistor, as RF1} 4820 150 0 0 0.3 0.3 {}
T {filter resistor, as RF1} 4820 310 0 0 0.3 0.3 {}
T {filter resistor, as RF1} 4820 470 0 0 0.3 0.3 {}
T {filter cap: MIM 42 x 42 um (3.6 pF, 1764 um2, may sit over the tail); MIM, not MOS: ibf is at 0.73-0.77 V, where an nfet gate is near threshold} 4820 630 0 0 0.3 0.3 {}
T {start-up bypass (as the dtc leaf's): while ib is absent, and for 3-4 us after it appears, SBY ties ibf to the diode, so the 5 pF settles through MB0 (tens of ns) instead of the filter (tau 6 us); tail within 0.1 % of its final current 0.5-1.5 us after ib (bench/vco_start.sp, ready_ns)} 4600 800 0 0 0.4 0.4 {}
T {bias sensor: sb low once ib passes ~0.5 V (nfet strong against the weak pfet); high while the bias is off} 4820 950 0 0 0.3 0.3 {}
T {weak pull-up 0.42/10: about 0.1 uA from vdd with ib at 0.75 V} 4820 1110 0 0 0.3 0.3 {}
T {bon = NOT sb: high while the bias is on} 4820 1270 0 0 0.3 0.3 {}
T {timer precharge: tm held at vdd while the bias is off} 4820 1590 0 0 0.3 0.3 {}
T {timer sink 0.42/10 on the diode's gate: its current follows the bias current} 4820 1750 0 0 0.3 0.3 {}
T {timing cap 10/10 MOS (~0.8 pF): tm falls to the inverter's trip 3.3-4.0 us after ib (ff-ss), long after MB0 has settled} 4820 1910 0 0 0.3 0.3 {}
T {two inverters square the slow tm edge; no static current once tm has reached 0} 4820 2070 0 0 0.3 0.3 {}
T {bypass: low-Vt nfet 0.42/0.15: ibf sits at 0.75-0.80 V, where a standard nfet's Vgs of 0.9 V at 1.71 V, ss, -40 C is near its threshold and the bypass hardly closed (the note "vco: the oscillator's tuning over the bias current's spread"); its charge at turn-off moves the tail 0.05 %, gone with the filter's tau; off, it leaks fA} 4820 2710 0 0 0.3 0.3 {}
T {bypass dummy 0.42/0.15 low-Vt, as SBY: gate on tmb, which rises as byp falls; source and drain on ibf, so its gate charge cancels what the falling byp and tm couple into ibf when the bypass opens (extracted 0.48 and 0.37 fF; the note "layout: the extracted tail settles in 11.6 us after start-up")} 4820 2870 0 0 0.3 0.3 {}
T {ready = NOT byp: high once the bypass has opened (3.5-4.0 us after ib, extracted core), the port pll_top combines into the IP's ready; minimum inverter 0.42/0.15: byp carries one more gate (about 1 fF), the timer node tm none} 4820 3030 0 0 0.3 0.3 {}
T {ready pull-up 0.84/0.15, twice the nfet for like edges; it drives one kit gate input in pll_top (a few fF), no static current once byp has settled} 4820 3190 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=xn}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=p}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=vctrl}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=band3}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=band2}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=band1}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=band0}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MT1 L=0.5 W=4 nf=1 mult=130 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M1 L=0.15 W=3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M2 L=0.15 W=3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP1 L=0.3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP0 L=0.15 W=30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MCL L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1280 0 0 {name=MFA L=0.5 W=4 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1440 0 0 {name=R1 L=7 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l37 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l38 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSA L=0.5 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l40 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l41 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNU L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l44 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l45 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPU0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l48 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l49 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPU1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l52 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l53 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2240 0 0 {name=R0 L=24 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l56 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l57 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MFB L=0.5 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l60 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l61 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MSB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l63 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l64 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MV0p L=0.5 W=4.4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l67 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l68 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l69 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MV0n L=0.5 W=4.4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l71 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l72 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l73 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MV1p L=0.5 W=2.05 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l75 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l76 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l77 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MV1n L=0.5 W=2.05 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l79 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l80 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l81 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MV2p L=0.5 W=2.4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l83 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l84 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l85 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MV2n L=0.5 W=2.4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l87 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l88 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l89 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MV3p L=0.5 W=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l91 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l92 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l93 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MV3n L=0.5 W=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l95 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l96 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l97 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MC1 L=1 W=4.75 nf=1 mult=23 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l100 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MC2 L=1 W=4.75 nf=1 mult=23 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l104 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1120 0 0 {name=CP0 W=3.73 L=2.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l107 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l108 sig_type=std_logic lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1280 0 0 {name=CN0 W=3.73 L=2.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1250 0 0 {name=l109 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1200 1310 0 0 {name=l110 sig_type=std_logic lab=bn0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MSW0 L=0.15 W=3.4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l111 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l112 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l113 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MDP0 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l115 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l116 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=MDN0 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l119 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l120 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1760 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1920 0 0 {name=MUP0 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l123 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l124 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1220 1890 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=MUN0 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l127 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l128 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2240 0 0 {name=CP1 W=3.44 L=2.87 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2210 0 0 {name=l131 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l132 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CN1 W=3.44 L=2.87 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l133 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l134 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MSW1 L=0.15 W=3.4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l135 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l136 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l137 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1220 2560 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2720 0 0 {name=MDP1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2690 0 1 {name=l139 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1180 2720 0 0 {name=l140 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1220 2750 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2720 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=MDN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2850 0 1 {name=l143 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1180 2880 0 0 {name=l144 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1220 2910 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2880 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3040 0 0 {name=MUP1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 1 {name=l147 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1180 3040 0 0 {name=l148 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1220 3010 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 3040 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MUN1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l151 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l152 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 160 0 0 {name=CP2 W=3.30 L=2.87 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 130 0 0 {name=l155 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2900 190 0 0 {name=l156 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 320 0 0 {name=CN2 W=3.30 L=2.87 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 290 0 0 {name=l157 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2900 350 0 0 {name=l158 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/nfet_01v8.sym} 2900 480 0 0 {name=MSW2 L=0.15 W=3.4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 450 0 1 {name=l159 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2880 480 0 0 {name=l160 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2920 510 0 1 {name=l161 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2920 480 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 640 0 0 {name=MDP2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 610 0 1 {name=l163 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2880 640 0 0 {name=l164 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2920 670 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 640 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=MDN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 770 0 1 {name=l167 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l168 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2920 830 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 800 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 960 0 0 {name=MUP2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 990 0 1 {name=l171 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2880 960 0 0 {name=l172 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2920 930 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 960 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1120 0 0 {name=MUN2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1150 0 1 {name=l175 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2880 1120 0 0 {name=l176 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2920 1090 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 1120 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 1280 0 0 {name=CP3 W=3.22 L=2.87 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1250 0 0 {name=l179 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2900 1310 0 0 {name=l180 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 1440 0 0 {name=CN3 W=3.22 L=2.87 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1410 0 0 {name=l181 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2900 1470 0 0 {name=l182 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1600 0 0 {name=MSW3 L=0.15 W=3.4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1570 0 1 {name=l183 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l184 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 2920 1630 0 1 {name=l185 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2920 1600 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1760 0 0 {name=MDP3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1730 0 1 {name=l187 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2880 1760 0 0 {name=l188 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 2920 1790 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 1760 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1920 0 0 {name=MDN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1890 0 1 {name=l191 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2880 1920 0 0 {name=l192 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 2920 1950 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 1920 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2080 0 0 {name=MUP3 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2110 0 1 {name=l195 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2880 2080 0 0 {name=l196 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 2920 2050 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 2080 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2240 0 0 {name=MUN3 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2270 0 1 {name=l199 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2880 2240 0 0 {name=l200 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 2920 2210 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 2240 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 0 0 0 {name=RF1 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=p_RF1_d sig_type=std_logic lab=ib}
C {lab_pin.sym} 4580 0 0 0 {name=p_RF1_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 30 0 1 {name=p_RF1_s sig_type=std_logic lab=rf1}
C {lab_pin.sym} 4620 0 0 1 {name=p_RF1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 160 0 0 {name=RF2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 130 0 1 {name=p_RF2_d sig_type=std_logic lab=rf1}
C {lab_pin.sym} 4580 160 0 0 {name=p_RF2_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 190 0 1 {name=p_RF2_s sig_type=std_logic lab=rf2}
C {lab_pin.sym} 4620 160 0 1 {name=p_RF2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 320 0 0 {name=RF3 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 290 0 1 {name=p_RF3_d sig_type=std_logic lab=rf2}
C {lab_pin.sym} 4580 320 0 0 {name=p_RF3_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 350 0 1 {name=p_RF3_s sig_type=std_logic lab=rf3}
C {lab_pin.sym} 4620 320 0 1 {name=p_RF3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 480 0 0 {name=RF4 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 450 0 1 {name=p_RF4_d sig_type=std_logic lab=rf3}
C {lab_pin.sym} 4580 480 0 0 {name=p_RF4_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 510 0 1 {name=p_RF4_s sig_type=std_logic lab=ibf}
C {lab_pin.sym} 4620 480 0 1 {name=p_RF4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 640 0 0 {name=CF W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 610 0 0 {name=p_CF_t sig_type=std_logic lab=ibf}
C {lab_pin.sym} 4600 670 0 0 {name=p_CF_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 960 0 0 {name=SUn L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 930 0 1 {name=p_SUn_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 4580 960 0 0 {name=p_SUn_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 4620 990 0 1 {name=p_SUn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 960 0 1 {name=p_SUn_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1120 0 0 {name=SUp L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1090 0 1 {name=p_SUp_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 1120 0 0 {name=p_SUp_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 4620 1150 0 1 {name=p_SUp_s sig_type=std_logic lab=sb}
C {lab_pin.sym} 4620 1120 0 1 {name=p_SUp_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1280 0 0 {name=SOn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1250 0 1 {name=p_SOn_d sig_type=std_logic lab=bon}
C {lab_pin.sym} 4580 1280 0 0 {name=p_SOn_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 4620 1310 0 1 {name=p_SOn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 1280 0 1 {name=p_SOn_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1440 0 0 {name=SOp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1410 0 1 {name=p_SOp_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 1440 0 0 {name=p_SOp_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 4620 1470 0 1 {name=p_SOp_s sig_type=std_logic lab=bon}
C {lab_pin.sym} 4620 1440 0 1 {name=p_SOp_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1600 0 0 {name=SPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1570 0 1 {name=p_SPC_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 1600 0 0 {name=p_SPC_g sig_type=std_logic lab=bon}
C {lab_pin.sym} 4620 1630 0 1 {name=p_SPC_s sig_type=std_logic lab=tm}
C {lab_pin.sym} 4620 1600 0 1 {name=p_SPC_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1760 0 0 {name=STM L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1730 0 1 {name=p_STM_d sig_type=std_logic lab=tm}
C {lab_pin.sym} 4580 1760 0 0 {name=p_STM_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 4620 1790 0 1 {name=p_STM_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 1760 0 1 {name=p_STM_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1920 0 0 {name=CT L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1890 0 1 {name=p_CT_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 1920 0 0 {name=p_CT_g sig_type=std_logic lab=tm}
C {lab_pin.sym} 4620 1950 0 1 {name=p_CT_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 1920 0 1 {name=p_CT_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 2080 0 0 {name=SQ1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 2050 0 1 {name=p_SQ1n_d sig_type=std_logic lab=tmb}
C {lab_pin.sym} 4580 2080 0 0 {name=p_SQ1n_g sig_type=std_logic lab=tm}
C {lab_pin.sym} 4620 2110 0 1 {name=p_SQ1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 2080 0 1 {name=p_SQ1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 2240 0 0 {name=SQ1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 2210 0 1 {name=p_SQ1p_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 2240 0 0 {name=p_SQ1p_g sig_type=std_logic lab=tm}
C {lab_pin.sym} 4620 2270 0 1 {name=p_SQ1p_s sig_type=std_logic lab=tmb}
C {lab_pin.sym} 4620 2240 0 1 {name=p_SQ1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 2400 0 0 {name=SQ2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 2370 0 1 {name=p_SQ2n_d sig_type=std_logic lab=byp}
C {lab_pin.sym} 4580 2400 0 0 {name=p_SQ2n_g sig_type=std_logic lab=tmb}
C {lab_pin.sym} 4620 2430 0 1 {name=p_SQ2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 2400 0 1 {name=p_SQ2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 2560 0 0 {name=SQ2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 2530 0 1 {name=p_SQ2p_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 2560 0 0 {name=p_SQ2p_g sig_type=std_logic lab=tmb}
C {lab_pin.sym} 4620 2590 0 1 {name=p_SQ2p_s sig_type=std_logic lab=byp}
C {lab_pin.sym} 4620 2560 0 1 {name=p_SQ2p_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 2690 0 1 {name=p_SBY_d sig_type=std_logic lab=ib}
C {lab_pin.sym} 4580 2720 0 0 {name=p_SBY_g sig_type=std_logic lab=byp}
C {lab_pin.sym} 4620 2750 0 1 {name=p_SBY_s sig_type=std_logic lab=ibf}
C {lab_pin.sym} 4620 2720 0 1 {name=p_SBY_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 2850 0 1 {name=p_SBX_d sig_type=std_logic lab=ibf}
C {lab_pin.sym} 4580 2880 0 0 {name=p_SBX_g sig_type=std_logic lab=tmb}
C {lab_pin.sym} 4620 2910 0 1 {name=p_SBX_s sig_type=std_logic lab=ibf}
C {lab_pin.sym} 4620 2880 0 1 {name=p_SBX_b sig_type=std_logic lab=vss}
C {opin.sym} -300 440 0 0 {name=p12 lab=ready}
C {sky130_fd_pr/nfet_01v8.sym} 4600 3040 0 0 {name=SRn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 3010 0 1 {name=p_SRn_d sig_type=std_logic lab=ready}
C {lab_pin.sym} 4580 3040 0 0 {name=p_SRn_g sig_type=std_logic lab=byp}
C {lab_pin.sym} 4620 3070 0 1 {name=p_SRn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 3040 0 1 {name=p_SRn_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 3200 0 0 {name=SRp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 3170 0 1 {name=p_SRp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 3200 0 0 {name=p_SRp_g sig_type=std_logic lab=byp}
C {lab_pin.sym} 4620 3230 0 1 {name=p_SRp_d sig_type=std_logic lab=ready}
C {lab_pin.sym} 4620 3200 0 1 {name=p_SRp_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 2720 0 0 {name=SBY L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 2880 0 0 {name=SBX L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
