v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prelvl: preset level select} -400 -420 0 0 0.6 0.6 {}
T {During preset the logic's pre_lvl picks the filter's level: 0 vmid (the lpf's own NMOS switches, from the bias block),} -400 -320 0 0 0.3 0.3 {}
T {1 the low tap 0.42 V (MSL), 2 the high tap 1.38 V (MSH), for the band's gain count [DR-14]; 3 is never set by the logic.} -400 -280 0 0 0.3 0.3 {}
T {At levels 1 and 2 pf is low, so the lpf's switches are off and vctrl is driven here; C1 follows through R1 and R3.} -400 -240 0 0 0.3 0.3 {}
T {preset low: both switches off, the string unpowered, pf low.} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=preset}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=pre_lvl1}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=pre_lvl0}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=pf}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pre_lvl1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {NOR2 pre_lvl1, pre_lvl0 -> n0 (high: vmid level); minimum devices, the selects change once in hundreds of ns} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNR0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=pre_lvl0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {NOR2, second pull-down} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=pre_lvl1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {NOR2 series pull-up, minimum: speed does not matter here} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPR0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=pre_lvl0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {NOR2 series pull-up} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=pfb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NAND2 preset, n0 -> pfb: the filter's own preset only at level 0} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNF0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NAND2 series pull-down} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPF1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=pfb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {NAND2 pull-up} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPF0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=pfb}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {NAND2 pull-up} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNFI L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=pfb}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {pf driver: the lpf's preset switch gates (MS1 W=4, MS2 W=8, about 15 fF) in a few hundred ps} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPFI L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=pfb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {pf driver} 220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l41 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l43 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NAND2 preset, pre_lvl1 -> hib: low selects the high level (PMOS switch MSH)} 220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNH0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l45 sig_type=std_logic lab=xh}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=pre_lvl1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 sig_type=std_logic lab=vss}
T {NAND2 series pull-down} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPH1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l50 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l51 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {NAND2 pull-up} 220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPH0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 sig_type=std_logic lab=pre_lvl1}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l55 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {NAND2 pull-up} 220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l57 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l59 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l60 sig_type=std_logic lab=vss}
T {NAND2 preset, pre_lvl0 -> lob} 220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNL0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l61 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l62 sig_type=std_logic lab=pre_lvl0}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {NAND2 series pull-down} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MPL1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l66 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l67 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {NAND2 pull-up} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MPL0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l70 sig_type=std_logic lab=pre_lvl0}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l71 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {NAND2 pull-up} 220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MNLI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l73 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l74 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l76 sig_type=std_logic lab=vss}
T {lob inverter -> lo: high selects the low level (NMOS switch MSL)} 220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MPLI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l78 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l79 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {lob inverter} 220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MNPI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l81 sig_type=std_logic lab=presb}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l82 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {preset inverter: the string draws current only while preset is high} 220 3190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MPPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l86 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l87 sig_type=std_logic lab=presb}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {preset inverter} 220 3350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MPS L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l90 sig_type=std_logic lab=presb}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l91 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {string switch, W=16: about 230 ohm (20 mV at tt), so Rtop is 1 um shorter than Rbot} 220 3510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3680 0 0 {name=MSL L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3650 0 1 {name=l93 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 3680 0 0 {name=l94 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 3710 0 1 {name=l95 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 20 3680 0 1 {name=l96 sig_type=std_logic lab=vss}
T {low-level switch, NMOS alone: 1.38 V of gate drive at 0.42 V, about 1 k; L=0.5 for little leakage onto vctrl in lock (off, gate at vss)} 220 3670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=MSH L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l97 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l98 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l99 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {high-level switch, PMOS alone: an NMOS would pass 1.38 V with 0.42 V of gate drive (the lpf's own switches cannot); about 1.7 k; L=0.5 for leakage} 220 3830 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 4000 0 0 {name=RT L=39 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l101 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l102 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {Rtop, 9.4 k: the string is 7:16:7 of vdd, so the taps are 0.42 and 1.38 V at 1.8 V and follow vdd as vmid does; 45 uA while preset is high, none in lock} 220 3990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 4160 0 0 {name=RM L=93 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 4130 0 0 {name=l104 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 0 4190 0 0 {name=l105 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l106 sig_type=std_logic lab=vss}
T {Rmid, 21.7 k = 16/7 of Rtop with the 0.28 k ends counted (res_high_po_1p41 measured at tt, ss, ff: the ratio moves under 0.1 %)} 220 4150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 4320 0 0 {name=RB L=40 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 4290 0 0 {name=l107 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 0 4350 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 4320 0 0 {name=l109 sig_type=std_logic lab=vss}
T {Rbot, 9.5 k; tap Thevenin about 7.2 k: with the switch, vctrl settles in tens of ns; C1 follows through R1 + R3 (122 k, 0.9 us), its current leaves the level 4-8 mV low on average over a 512-cycle count} 220 4310 0 0 0.3 0.3 {}
