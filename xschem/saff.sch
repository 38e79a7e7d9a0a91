v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saff: edge comparator. d and ck each pass the pfd-matched inverter pair and an equal ramp stage;} -400 -370 0 0 0.6 0.6 {}
T {a StrongARM clocked from ck (mid-ramp) compares the two ramps: v(rd)-v(rc) = slope x (t_ck - t_d),} -400 -270 0 0 0.3 0.3 {}
T {independent of the exact sampling instant while both ramps are mid-rail. NOR SR latch behind equal inverters holds the sign.} -400 -220 0 0 0.3 0.3 {}
T {trim[3:0]: binary varactors on the d path, delay = t0 + code x step (step ~2 ps at tt, code 8 equals the ck side: -8 to +7 steps, -16/+14 ps: the loop's static offset spans -12..+7 ps at tt, -26..+2 at ss over lock vctrl 0.7-1.1 V, doc/notes/offset-pump-vctrl.md).} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=trim0}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=sign}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDAP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {d (ref) input inverter 1 of the pair matched to the pfd input (0.5/1.0)} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MDAN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MDBP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {d (ref) input inverter 2 of the pair (1.0/2.0), fan-out 2} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MDBN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MDCP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the trim varactors (d) or their centre-code dummy (ck)} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDCN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MDRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 20 930 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {ramp: 1.0/0.15 PMOS into the MIM, 10-90 % in ~190 ps (7.5 mV/ps at tt), long enough that the latch clock lands mid-ramp at every corner} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MDRN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {ramp reset: empties the cap after the input falls} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=CD W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l33 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l34 sig_type=std_logic lab=vss}
T {ramp capacitor, 2 x 2 um MIM (~10 fF): linear, same on both sides} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MCAP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l35 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l36 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {ck (fb) input inverter 1 of the pair matched to the pfd input (0.5/1.0)} 220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCAN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l39 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l40 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MCBP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l43 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l44 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {ck (fb) input inverter 2 of the pair (1.0/2.0), fan-out 2} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MCBN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l47 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l48 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MCCP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l51 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l52 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {drives the trim varactors (d) or their centre-code dummy (ck)} 220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MCCN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l55 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l56 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MCRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l59 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l60 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {ramp: 1.0/0.15 PMOS into the MIM, 10-90 % in ~190 ps (7.5 mV/ps at tt), long enough that the latch clock lands mid-ramp at every corner} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MCRN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l63 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l64 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l66 sig_type=std_logic lab=vss}
T {ramp reset: empties the cap after the input falls} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2720 0 0 {name=CC W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2690 0 0 {name=l67 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 0 2750 0 0 {name=l68 sig_type=std_logic lab=vss}
T {ramp capacitor, 2 x 2 um MIM (~10 fF): linear, same on both sides} 220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MDLP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l69 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l70 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {dummy: same gate load on db as the clock chain puts on cb} 220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MDLN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l73 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l74 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MT0 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l77 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l78 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l79 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {trim bit 0: 1 unit varactor(s), 0.42/0.5 um PMOS, S=D=bit: bit high keeps the channel while dc falls, about +2.1 ps per unit at tt (0.42/0.25 gave 1.1 ps, short of the pump's offset spread)} 1820 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=MT1 L=0.5 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l81 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l82 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l83 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {trim bit 1: 2 units} 1820 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MT2 L=0.5 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l85 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l86 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l87 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {trim bit 2: 4 units} 1820 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MT3 L=0.5 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l89 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l90 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l91 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {trim bit 3: 8 units} 1820 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=MTC1 L=0.5 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l94 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {ck dummy: 8 units on = code 8, the centre} 1820 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MTC2 L=0.5 W=0.42 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l98 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {ck dummy: 7 units off, so cc carries code 8 exactly} 1820 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MK1P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l101 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l102 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {clock chain: same gate as MDL on the d side} 1820 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MK1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l105 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l106 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1280 0 0 {name=MK2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1310 0 1 {name=l109 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l110 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {clock chain: four stages put the latch clock ~210 ps after the edge, mid-ramp} 1820 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1440 0 0 {name=MK2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l113 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l114 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1440 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MK3P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l117 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l118 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {clock chain, taper to MK4} 1820 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=MK3N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l121 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l122 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1760 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=MK4P L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l125 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l126 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1920 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {clock buffer: drives tail and precharge gates} 1820 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2080 0 0 {name=MK4N L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l129 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l130 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2240 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2210 0 1 {name=l133 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l134 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2240 0 1 {name=l136 sig_type=std_logic lab=vss}
T {tail switch, 2 um: fast start of the integration} 1820 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l137 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l138 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l139 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {input pair 2/0.15: 17 mV at 2.3 ps; mismatch offset (sigma about 9 mV, 1.2 ps) is left to the trim} 1820 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2560 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l141 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1580 2560 0 0 {name=l142 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1620 2590 0 1 {name=l143 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1620 2560 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2720 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2690 0 1 {name=l145 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1580 2720 0 0 {name=l146 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1620 2750 0 1 {name=l147 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1620 2720 0 1 {name=l148 sig_type=std_logic lab=vss}
T {regeneration: cross-coupled NMOS and PMOS, 1 um, symmetric} 1820 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2880 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2850 0 1 {name=l149 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1580 2880 0 0 {name=l150 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1620 2910 0 1 {name=l151 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1620 2880 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3040 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3070 0 1 {name=l153 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1580 3040 0 0 {name=l154 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1620 3010 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 3040 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l157 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l158 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=MS7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l161 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l162 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {precharge of op, on, x1, x2 while clk is low} 3220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MS8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l165 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l166 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=MS9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 510 0 1 {name=l169 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l170 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MS10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l173 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l174 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 640 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MI1P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l177 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l178 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {buffer: op -> sp; equal, state-independent load on op and on} 3220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l181 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l182 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 3020 990 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 960 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1120 0 0 {name=MI2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1150 0 1 {name=l185 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2980 1120 0 0 {name=l186 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3020 1090 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1120 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1280 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1250 0 1 {name=l189 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2980 1280 0 0 {name=l190 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3020 1310 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1280 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1440 0 0 {name=ML1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l193 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2980 1440 0 0 {name=l194 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3020 1410 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1440 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {NOR SR latch: q = !(sn | qb), series PMOS 2 um} 3220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=ML2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l197 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l198 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l199 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3020 1600 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1760 0 0 {name=ML3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1730 0 1 {name=l201 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2980 1760 0 0 {name=l202 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1760 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1920 0 0 {name=ML4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1890 0 1 {name=l205 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2980 1920 0 0 {name=l206 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3020 1950 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1920 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2080 0 0 {name=ML5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2110 0 1 {name=l209 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2980 2080 0 0 {name=l210 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3020 2050 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 2080 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {NOR qb = !(sp | q)} 3220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2240 0 0 {name=ML6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2270 0 1 {name=l213 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2980 2240 0 0 {name=l214 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 2210 0 1 {name=l215 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3020 2240 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=ML7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l217 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l218 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2560 0 0 {name=ML8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2530 0 1 {name=l221 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2980 2560 0 0 {name=l222 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 2590 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 2560 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2720 0 0 {name=MOP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2750 0 1 {name=l225 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 2980 2720 0 0 {name=l226 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3020 2690 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 2720 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {output: sign = q (1 when d rose before ck)} 3220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2880 0 0 {name=MON L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2850 0 1 {name=l229 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 2980 2880 0 0 {name=l230 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3020 2910 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 2880 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3040 0 0 {name=MODP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 3070 0 1 {name=l233 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 2980 3040 0 0 {name=l234 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 3010 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 3040 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {dummy: loads q like MO loads qb} 3220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MODN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l237 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l238 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l240 sig_type=std_logic lab=vss}
