v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pscnt: program/swallow counter for the 2/3 prescaler, P = 7, S = mod (0, 1, 2): N = 2P + S = 14, 15, 16 ck periods.} -400 -570 0 0 0.6 0.6 {}
T {Program counter: 4-flop Johnson ring on ckin (prescaler out) with NOR feedback, 7 states 1000 1100 1110 0111 0011 0001 0000;} -400 -470 0 0 0.3 0.3 {}
T {self-starting from every one of the 16 states. div high for states 1000-1110 (3 prescaler cycles, 6 ck), low for 4 (8-10 ck).} -400 -420 0 0 0.3 0.3 {}
T {Swallow: mc = 1 in state 0011 if S = 2 and in 0001 if S >= 1; the prescaler applies mc one cycle later,} -400 -370 0 0 0.3 0.3 {}
T {so the last one or two prescaler cycles of the period divide by 3.} -400 -320 0 0 0.3 0.3 {}
T {mod[1:0] is sampled once a period, on q1 falling (entering 0011): 7 ck periods plus about 0.2 ns after div rises (4.0 ns at 1.84 GHz, tt),} -400 -270 0 0 0.3 0.3 {}
T {and held for the division that ends at the next div rising edge. mod = 3 acts as 2.} -400 -220 0 0 0.3 0.3 {}
T {div = q0 retimed by a TSPC flop on ck and buffered: its rising edge follows a ck rising edge by the flop and buffer delay only.} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=ckin}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=mod1}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=mod0}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=mc}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=div}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPf0a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPf0b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=f0_p1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNf0a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=f0_x}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNf0b L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=f0_x}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPf0c L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=f0_x}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=f0_p1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {F0, Johnson head: q0 <= NOR(q2,q3), the odd-length (7-state) feedback; stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPf0e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=f0_y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNf0e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=f0_y}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=f0_x}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNf0f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPf0o L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=f0_y}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNf0o L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=f0_y}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNf0p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l41 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPi0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l45 sig_type=std_logic lab=q0b}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {q0b for the shift into F1} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNi0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l49 sig_type=std_logic lab=q0b}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l50 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPf1a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l53 sig_type=std_logic lab=f1_p1}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 sig_type=std_logic lab=q0b}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MNf1a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l57 sig_type=std_logic lab=f1_x}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 sig_type=std_logic lab=q0b}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPf1c L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l61 sig_type=std_logic lab=f1_x}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l62 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l63 sig_type=std_logic lab=f1_p1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {F1: q1 <= q0; stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MPf1e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l65 sig_type=std_logic lab=f1_y}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l66 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MNf1e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l69 sig_type=std_logic lab=f1_y}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l70 sig_type=std_logic lab=f1_x}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l71 sig_type=std_logic lab=f1_n2}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MNf1f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l73 sig_type=std_logic lab=f1_n2}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l74 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MPf1o L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l77 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l78 sig_type=std_logic lab=f1_y}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input} 220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNf1o L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l81 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l82 sig_type=std_logic lab=f1_y}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l83 sig_type=std_logic lab=f1_n3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNf1p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l85 sig_type=std_logic lab=f1_n3}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l86 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MPi1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l89 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l90 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {q1b: shift into F2, clock of the mod flops, mc decode} 2220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MNi1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l93 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l94 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPf2a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l97 sig_type=std_logic lab=f2_p1}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l98 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNf2a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l101 sig_type=std_logic lab=f2_x}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l102 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=MPf2c L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l105 sig_type=std_logic lab=f2_x}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l106 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l107 sig_type=std_logic lab=f2_p1}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {F2: q2 <= q1; stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz} 2220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1120 0 0 {name=MPf2e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l109 sig_type=std_logic lab=f2_y}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l110 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss} 2220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1280 0 0 {name=MNf2e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l113 sig_type=std_logic lab=f2_y}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l114 sig_type=std_logic lab=f2_x}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l115 sig_type=std_logic lab=f2_n2}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=MNf2f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l117 sig_type=std_logic lab=f2_n2}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l118 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1440 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPf2o L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l121 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l122 sig_type=std_logic lab=f2_y}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input} 2220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1760 0 0 {name=MNf2o L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l125 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l126 sig_type=std_logic lab=f2_y}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l127 sig_type=std_logic lab=f2_n3}
C {devices/lab_pin.sym} 2020 1760 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=MNf2p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1890 0 1 {name=l129 sig_type=std_logic lab=f2_n3}
C {devices/lab_pin.sym} 1980 1920 0 0 {name=l130 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1920 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2080 0 0 {name=MPi2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2110 0 1 {name=l133 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1980 2080 0 0 {name=l134 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2020 2050 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 2080 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {q2b: shift into F3 and mc decode} 2220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2240 0 0 {name=MNi2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2210 0 1 {name=l137 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1980 2240 0 0 {name=l138 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2240 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MPf3a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l141 sig_type=std_logic lab=f3_p1}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l142 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2560 0 0 {name=MNf3a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l145 sig_type=std_logic lab=f3_x}
C {devices/lab_pin.sym} 1980 2560 0 0 {name=l146 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 2020 2590 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2560 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2720 0 0 {name=MPf3c L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2750 0 1 {name=l149 sig_type=std_logic lab=f3_x}
C {devices/lab_pin.sym} 1980 2720 0 0 {name=l150 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 2690 0 1 {name=l151 sig_type=std_logic lab=f3_p1}
C {devices/lab_pin.sym} 2020 2720 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {F3: q3 <= q2; stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz} 2220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2880 0 0 {name=MPf3e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2910 0 1 {name=l153 sig_type=std_logic lab=f3_y}
C {devices/lab_pin.sym} 1980 2880 0 0 {name=l154 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 2020 2850 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 2880 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss} 2220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3040 0 0 {name=MNf3e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3010 0 1 {name=l157 sig_type=std_logic lab=f3_y}
C {devices/lab_pin.sym} 1980 3040 0 0 {name=l158 sig_type=std_logic lab=f3_x}
C {devices/lab_pin.sym} 2020 3070 0 1 {name=l159 sig_type=std_logic lab=f3_n2}
C {devices/lab_pin.sym} 2020 3040 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNf3f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l161 sig_type=std_logic lab=f3_n2}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l162 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 160 0 0 {name=MPf3o L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l165 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 3480 160 0 0 {name=l166 sig_type=std_logic lab=f3_y}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 160 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input} 3720 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MNf3o L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l169 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 3480 320 0 0 {name=l170 sig_type=std_logic lab=f3_y}
C {devices/lab_pin.sym} 3520 350 0 1 {name=l171 sig_type=std_logic lab=f3_n3}
C {devices/lab_pin.sym} 3520 320 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MNf3p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l173 sig_type=std_logic lab=f3_n3}
C {devices/lab_pin.sym} 3480 480 0 0 {name=l174 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 480 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 640 0 0 {name=MPfm1a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l177 sig_type=std_logic lab=fm1_p1}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l178 sig_type=std_logic lab=mod1}
C {devices/lab_pin.sym} 3520 610 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 640 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MNfm1a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l181 sig_type=std_logic lab=fm1_x}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l182 sig_type=std_logic lab=mod1}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 960 0 0 {name=MPfm1c L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 990 0 1 {name=l185 sig_type=std_logic lab=fm1_x}
C {devices/lab_pin.sym} 3480 960 0 0 {name=l186 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l187 sig_type=std_logic lab=fm1_p1}
C {devices/lab_pin.sym} 3520 960 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {mod1 flop: clocked by q1b rising (q1 falls once a period, entering state 0011): the reload sample, 7 ck after div rises; stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz} 3720 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1120 0 0 {name=MPfm1e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1150 0 1 {name=l189 sig_type=std_logic lab=fm1_y}
C {devices/lab_pin.sym} 3480 1120 0 0 {name=l190 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3520 1090 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 1120 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss} 3720 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1280 0 0 {name=MNfm1e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1250 0 1 {name=l193 sig_type=std_logic lab=fm1_y}
C {devices/lab_pin.sym} 3480 1280 0 0 {name=l194 sig_type=std_logic lab=fm1_x}
C {devices/lab_pin.sym} 3520 1310 0 1 {name=l195 sig_type=std_logic lab=fm1_n2}
C {devices/lab_pin.sym} 3520 1280 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1440 0 0 {name=MNfm1f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1410 0 1 {name=l197 sig_type=std_logic lab=fm1_n2}
C {devices/lab_pin.sym} 3480 1440 0 0 {name=l198 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3520 1470 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 1440 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1600 0 0 {name=MPfm1o L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l201 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l202 sig_type=std_logic lab=fm1_y}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input} 3720 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1760 0 0 {name=MNfm1o L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1730 0 1 {name=l205 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 3480 1760 0 0 {name=l206 sig_type=std_logic lab=fm1_y}
C {devices/lab_pin.sym} 3520 1790 0 1 {name=l207 sig_type=std_logic lab=fm1_n3}
C {devices/lab_pin.sym} 3520 1760 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1920 0 0 {name=MNfm1p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1890 0 1 {name=l209 sig_type=std_logic lab=fm1_n3}
C {devices/lab_pin.sym} 3480 1920 0 0 {name=l210 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3520 1950 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 1920 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2080 0 0 {name=MPim1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2110 0 1 {name=l213 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3480 2080 0 0 {name=l214 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 3520 2050 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 2080 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {m1 = mod1 held for the period} 3720 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2240 0 0 {name=MNim1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2210 0 1 {name=l217 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3480 2240 0 0 {name=l218 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 3520 2270 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 2240 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2400 0 0 {name=MPfm0a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2430 0 1 {name=l221 sig_type=std_logic lab=fm0_p1}
C {devices/lab_pin.sym} 3480 2400 0 0 {name=l222 sig_type=std_logic lab=mod0}
C {devices/lab_pin.sym} 3520 2370 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 2400 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2560 0 0 {name=MNfm0a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2530 0 1 {name=l225 sig_type=std_logic lab=fm0_x}
C {devices/lab_pin.sym} 3480 2560 0 0 {name=l226 sig_type=std_logic lab=mod0}
C {devices/lab_pin.sym} 3520 2590 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 2560 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2720 0 0 {name=MPfm0c L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2750 0 1 {name=l229 sig_type=std_logic lab=fm0_x}
C {devices/lab_pin.sym} 3480 2720 0 0 {name=l230 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3520 2690 0 1 {name=l231 sig_type=std_logic lab=fm0_p1}
C {devices/lab_pin.sym} 3520 2720 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {mod0 flop: same reload sample; stage 1: clocked gate, clock pmos next to x (no charge sharing onto x); 1.0/0.65 um: counter runs at <= 1 GHz} 3720 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2880 0 0 {name=MPfm0e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2910 0 1 {name=l233 sig_type=std_logic lab=fm0_y}
C {devices/lab_pin.sym} 3480 2880 0 0 {name=l234 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3520 2850 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 2880 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {stage 2: 0.84 um, y settles in well under the 0.5 ns high phase of ckin at ss} 3720 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 3040 0 0 {name=MNfm0e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 3010 0 1 {name=l237 sig_type=std_logic lab=fm0_y}
C {devices/lab_pin.sym} 3480 3040 0 0 {name=l238 sig_type=std_logic lab=fm0_x}
C {devices/lab_pin.sym} 3520 3070 0 1 {name=l239 sig_type=std_logic lab=fm0_n2}
C {devices/lab_pin.sym} 3520 3040 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 0 0 0 {name=MNfm0f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 -30 0 1 {name=l241 sig_type=std_logic lab=fm0_n2}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l242 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 5920 30 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 0 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 160 0 0 {name=MPfm0o L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 190 0 1 {name=l245 sig_type=std_logic lab=m0b}
C {devices/lab_pin.sym} 5880 160 0 0 {name=l246 sig_type=std_logic lab=fm0_y}
C {devices/lab_pin.sym} 5920 130 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 160 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {stage 3: output held while the clock is low; 1.0/0.65 um drives one inverter and one flop input} 6120 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 320 0 0 {name=MNfm0o L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 290 0 1 {name=l249 sig_type=std_logic lab=m0b}
C {devices/lab_pin.sym} 5880 320 0 0 {name=l250 sig_type=std_logic lab=fm0_y}
C {devices/lab_pin.sym} 5920 350 0 1 {name=l251 sig_type=std_logic lab=fm0_n3}
C {devices/lab_pin.sym} 5920 320 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 480 0 0 {name=MNfm0p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 450 0 1 {name=l253 sig_type=std_logic lab=fm0_n3}
C {devices/lab_pin.sym} 5880 480 0 0 {name=l254 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 5920 510 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 480 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 640 0 0 {name=MPim0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 670 0 1 {name=l257 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 5880 640 0 0 {name=l258 sig_type=std_logic lab=m0b}
C {devices/lab_pin.sym} 5920 610 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 640 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {m0 = mod0 held for the period} 6120 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 800 0 0 {name=MNim0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 770 0 1 {name=l261 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 5880 800 0 0 {name=l262 sig_type=std_logic lab=m0b}
C {devices/lab_pin.sym} 5920 830 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 800 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 960 0 0 {name=MNc1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 930 0 1 {name=l265 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5880 960 0 0 {name=l266 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 5920 990 0 1 {name=l267 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 5920 960 0 1 {name=l268 sig_type=std_logic lab=vss}
T {mc decode: mcb = !(q3 q1b (m1 + q2b m0)); 4-high nmos stack at 1 um, settles within 2 ck} 6120 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1120 0 0 {name=MNc2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1090 0 1 {name=l269 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 5880 1120 0 0 {name=l270 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 5920 1150 0 1 {name=l271 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 5920 1120 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1280 0 0 {name=MNc3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1250 0 1 {name=l273 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 5880 1280 0 0 {name=l274 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 5920 1310 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 1280 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1440 0 0 {name=MNc4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1410 0 1 {name=l277 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 5880 1440 0 0 {name=l278 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 5920 1470 0 1 {name=l279 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 5920 1440 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1600 0 0 {name=MNc5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1570 0 1 {name=l281 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 5880 1600 0 0 {name=l282 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 5920 1630 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 1600 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 1760 0 0 {name=MPc1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1790 0 1 {name=l285 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5880 1760 0 0 {name=l286 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 5920 1730 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 1760 0 1 {name=l288 sig_type=std_logic lab=vdd}
T {pull-up: q3 | q1b | m1 series (q2b | m0)} 6120 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 1920 0 0 {name=MPc2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1950 0 1 {name=l289 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5880 1920 0 0 {name=l290 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 5920 1890 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 1920 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2080 0 0 {name=MPc3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2110 0 1 {name=l293 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 5880 2080 0 0 {name=l294 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 5920 2050 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 2080 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2240 0 0 {name=MPc4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2270 0 1 {name=l297 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5880 2240 0 0 {name=l298 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 5920 2210 0 1 {name=l299 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 5920 2240 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2400 0 0 {name=MPc5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2430 0 1 {name=l301 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5880 2400 0 0 {name=l302 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 5920 2370 0 1 {name=l303 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 5920 2400 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2560 0 0 {name=MPimc L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2590 0 1 {name=l305 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 5880 2560 0 0 {name=l306 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5920 2530 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 2560 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {mc out to the prescaler's FF2 (one NAND input)} 6120 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 2720 0 0 {name=MNimc L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2690 0 1 {name=l309 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 5880 2720 0 0 {name=l310 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 5920 2750 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 2720 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 2880 0 0 {name=MPfra L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2910 0 1 {name=l313 sig_type=std_logic lab=fr_p1}
C {devices/lab_pin.sym} 5880 2880 0 0 {name=l314 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 5920 2850 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5920 2880 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5900 3040 0 0 {name=MNfra L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 3010 0 1 {name=l317 sig_type=std_logic lab=fr_x}
C {devices/lab_pin.sym} 5880 3040 0 0 {name=l318 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 5920 3070 0 1 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5920 3040 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7100 0 0 0 {name=MPfrc L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 30 0 1 {name=l321 sig_type=std_logic lab=fr_x}
C {devices/lab_pin.sym} 7080 0 0 0 {name=l322 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 7120 -30 0 1 {name=l323 sig_type=std_logic lab=fr_p1}
C {devices/lab_pin.sym} 7120 0 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {retime flop on ck: rb <= !q0 at ck rising; prescaler sizes (clocked at the LO rate, 30-40 ps edges)} 7320 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 160 0 0 {name=MPfre L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 190 0 1 {name=l325 sig_type=std_logic lab=fr_y}
C {devices/lab_pin.sym} 7080 160 0 0 {name=l326 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 7120 130 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 160 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {retime stage 2: 1.5 um nmos, y falls fast at ck rising: the stage-3 dip on rb shows at div as under 0.1 V (bench, 20 fF)} 7320 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 320 0 0 {name=MNfre L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 290 0 1 {name=l329 sig_type=std_logic lab=fr_y}
C {devices/lab_pin.sym} 7080 320 0 0 {name=l330 sig_type=std_logic lab=fr_x}
C {devices/lab_pin.sym} 7120 350 0 1 {name=l331 sig_type=std_logic lab=fr_n2}
C {devices/lab_pin.sym} 7120 320 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7100 480 0 0 {name=MNfrf L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 450 0 1 {name=l333 sig_type=std_logic lab=fr_n2}
C {devices/lab_pin.sym} 7080 480 0 0 {name=l334 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 7120 510 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 480 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7100 640 0 0 {name=MPfro L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 670 0 1 {name=l337 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 7080 640 0 0 {name=l338 sig_type=std_logic lab=fr_y}
C {devices/lab_pin.sym} 7120 610 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 640 0 1 {name=l340 sig_type=std_logic lab=vdd}
T {retime stage 3: 2.0/1.0 um drives the div inverter (3.0/1.5 um)} 7320 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 800 0 0 {name=MNfro L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 770 0 1 {name=l341 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 7080 800 0 0 {name=l342 sig_type=std_logic lab=fr_y}
C {devices/lab_pin.sym} 7120 830 0 1 {name=l343 sig_type=std_logic lab=fr_n3}
C {devices/lab_pin.sym} 7120 800 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7100 960 0 0 {name=MNfrp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 930 0 1 {name=l345 sig_type=std_logic lab=fr_n3}
C {devices/lab_pin.sym} 7080 960 0 0 {name=l346 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 7120 990 0 1 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 960 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7100 1120 0 0 {name=MPid L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 1150 0 1 {name=l349 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 7080 1120 0 0 {name=l350 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 7120 1090 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 1120 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {div = q0 retimed; 3.0/1.5 um drives the dtc input (bench: 20 fF); ck to div 100 ps at tt} 7320 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 1280 0 0 {name=MNid L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 1250 0 1 {name=l353 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 7080 1280 0 0 {name=l354 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 7120 1310 0 1 {name=l355 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 1280 0 1 {name=l356 sig_type=std_logic lab=vss}
