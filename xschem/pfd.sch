v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: phase-frequency detector} -400 -370 0 0 0.6 0.6 {}
T {Tri-state phase-frequency detector on rising edges. Each side is a one-input dynamic flop: x is armed while its clock is low,} -400 -270 0 0 0.3 0.3 {}
T {y = NAND(clock, x) falls on the clock edge. up rises on ref, dn on fb; when both are high, rst clears both x after a delay line,} -400 -220 0 0 0.3 0.3 {}
T {so the pump sees a minimum pulse (no dead zone). up high means fb is late. The ref and fb sides are drawn identically.} -400 -170 0 0 0.3 0.3 {}
T {off (wired to preset in pll_top) holds rst high: the detector cleared and the pump off while the filter is preset (doc/notes/cp-preset-off.md).} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=up}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=dnb}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=off}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1U L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=mu}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {arm: x charges while clk low and rst low} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2U L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=mu}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input device, gate on ref} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1U L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reset discharges x} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP3U L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {y = NAND(clk, x): falls on the clk edge when armed} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP4U L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {restores y when reset clears x} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2U L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input device, gate on ref} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN3U L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vss}
T {series with it: fires only when armed} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNAU L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {y to up: three inverters} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPAU L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {y to up: three inverters} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNBU L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPBU L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l41 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNCU L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l45 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drives one pump switch gate (up side 24/0.35 lvt PMOS)} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPCU L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l49 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l50 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives one pump switch gate (up side 24/0.35 lvt PMOS)} 220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNDU L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 sig_type=std_logic lab=vss}
T {y to upb: two inverters and a pass gate} 220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MPDU L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l57 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {y to upb: two inverters and a pass gate} 220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNTU L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l61 sig_type=std_logic lab=fu}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l63 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {always-on pass gate: the third inverter delay} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MPTU L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l65 sig_type=std_logic lab=fu}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l67 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {its PMOS half} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MNEU L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l69 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l70 sig_type=std_logic lab=fu}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {complement, same drive} 220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPEU L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l73 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l74 sig_type=std_logic lab=fu}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {complement, same drive} 220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MP1D L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l77 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l78 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2D L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l81 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l82 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l83 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 920 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN1D L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l85 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 880 160 0 0 {name=l86 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 920 190 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 160 0 1 {name=l88 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MP3D L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l89 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 880 320 0 0 {name=l90 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 290 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 320 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=MP4D L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l93 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 880 480 0 0 {name=l94 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 920 450 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 480 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=MN2D L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 610 0 1 {name=l97 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 880 640 0 0 {name=l98 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 670 0 1 {name=l99 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 920 640 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MN3D L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l101 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l102 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 920 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNAD L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l105 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 880 960 0 0 {name=l106 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 990 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 960 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1120 0 0 {name=MPAD L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l109 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l110 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MNBD L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l113 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l114 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l116 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MPBD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l117 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l118 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNCD L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l121 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l122 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1760 0 0 {name=MPCD L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l125 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l126 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MNDD L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l129 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l130 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l132 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=MPDD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l133 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l134 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2240 0 0 {name=MNTD L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l137 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l139 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l140 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MPTD L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l141 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l143 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2560 0 0 {name=MNED L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l145 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 880 2560 0 0 {name=l146 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 920 2590 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2560 0 1 {name=l148 sig_type=std_logic lab=vss}
T {same as the ref side: input paths alike} 1120 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2720 0 0 {name=MPED L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2750 0 1 {name=l149 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 880 2720 0 0 {name=l150 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 920 2690 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2720 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {same as the ref side: input paths alike} 1120 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=MPR1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2910 0 1 {name=l153 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l154 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 920 2850 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {NOR2 of yu and yd: high when up and dn are both high} 1120 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3040 0 0 {name=MPR2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3070 0 1 {name=l157 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 880 3040 0 0 {name=l158 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 3010 0 1 {name=l159 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 920 3040 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {stacked pull-up} 1120 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l161 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l162 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l164 sig_type=std_logic lab=vss}
T {symmetric load on yu and yd} 1920 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l165 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l166 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MNR3 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l169 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l170 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l172 sig_type=std_logic lab=vss}
T {reset delay: a NOR (r0, off) and three inverters, L = 0.25, 0.15, 0.22, 0.15: reset pulse 409 ps at tt (402 before the off input)} 1920 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 480 0 0 {name=MPR3 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l173 sig_type=std_logic lab=r2p}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l174 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {the NOR's r0 pull-up, 1/0.25 um; MPR3b in series short and wide} 1920 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPR3b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l201 sig_type=std_logic lab=r2p}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l202 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l203 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {off (the filter's preset): series pull-up of the NOR, open while off is high; 2/0.15 um, little resistance or load against MPR3 (2/0.3 each pair lengthened the reset pulse 402 -> 473 ps at tt)} 2820 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=MNR3b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l205 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l206 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l208 sig_type=std_logic lab=vss}
T {off high pulls r2 low, so rst stays high: both flops cleared, up and dn low, the pump's sources both on the dump node while preset holds the filter} 2820 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MNR4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l177 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l178 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MPR4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l181 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l182 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=MNR5 L=0.22 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {third stage L = 0.22 and first 0.25 (both were 0.3): give back the delay the off devices add at r2} 1920 950 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l185 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l186 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1120 0 0 {name=MPR5 L=0.22 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1150 0 1 {name=l189 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l190 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1720 1090 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1120 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1280 0 0 {name=MNR6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l193 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l194 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1720 1310 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l196 sig_type=std_logic lab=vss}
T {drives the four reset gates} 1920 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1440 0 0 {name=MPR6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l197 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l198 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1720 1410 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {drives the four reset gates} 1920 1430 0 0 0.3 0.3 {}
