v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presc23: TSPC divide-by-2/3. mc high: divide by 3; mc low: divide by 2 (both on rising edges of ck).} -400 -470 0 0 0.6 0.6 {}
T {FF1: a <= NAND(a, b); FF2: b <= NAND(!a, mc) = a OR !mc. mc low keeps b high and a toggles (2);} -400 -370 0 0 0.3 0.3 {}
T {mc high gives the cycle (a,b) = 11 -> 01 -> 10 -> 11 (3). out = a buffered; out rises on the ck edge where a rises.} -400 -320 0 0 0.3 0.3 {}
T {mc is sampled by FF2 on that same ck edge (the one where out rises): it sets the length of the out cycle that edge starts.} -400 -270 0 0 0.3 0.3 {}
T {mc must therefore settle between (out rising + hold) and (next out rising - setup), i.e. within 2 ck periods less setup.} -400 -220 0 0 0.3 0.3 {}
T {ck: CMOS 0/vdd from the feed LO buffer, 1.75-1.84 GHz (correct to 1.93 GHz at ss). out: CMOS, about 20 fF of counter load.} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=mc}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPff1a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ff1_p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPff1b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=ff1_p1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNff1a L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=ff1_x}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=ff1_n1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNff1b L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=ff1_n1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPff1c L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=ff1_x}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=ff1_p1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {FF1 stage 1: clocked NAND(a,b), transparent while ck low; pmos 2/0.15 so x rises within half a period at ss 1.93 GHz} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPff1e L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=ff1_y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {FF1 stage 2: precharge/evaluate; nmos 1.5 so y falls fast at ck rising, shortening the dip on a when a stays high} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNff1e L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=ff1_y}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=ff1_x}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=ff1_n2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNff1f L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=ff1_n2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPff1o L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=ff1_y}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {FF1 stage 3: a = x sampled at ck rising; nmos 1.0 kept weaker than stage 2 to keep the a-high dip above inverter threshold} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNff1o L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=ff1_y}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=ff1_n3}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNff1p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l41 sig_type=std_logic lab=ff1_n3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPff2a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l45 sig_type=std_logic lab=ff2_p1}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPff2b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l49 sig_type=std_logic lab=ff2_p1}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l50 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNff2a L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 sig_type=std_logic lab=ff2_x}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l55 sig_type=std_logic lab=ff2_n1}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MNff2b L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l57 sig_type=std_logic lab=ff2_n1}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPff2c L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l61 sig_type=std_logic lab=ff2_x}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l62 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l63 sig_type=std_logic lab=ff2_p1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {FF2 stage 1: clocked NAND(abar,mc); b = a OR !mc: mc low holds b high (divide by 2); sizes as FF1} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MPff2e L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l65 sig_type=std_logic lab=ff2_y}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l66 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {FF2 stage 2: as FF1} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MNff2e L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l69 sig_type=std_logic lab=ff2_y}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l70 sig_type=std_logic lab=ff2_x}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l71 sig_type=std_logic lab=ff2_n2}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MNff2f L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l73 sig_type=std_logic lab=ff2_n2}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l74 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MPff2o L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l77 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l78 sig_type=std_logic lab=ff2_y}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {FF2 stage 3: as FF1} 220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNff2o L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l81 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 sig_type=std_logic lab=ff2_y}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l83 sig_type=std_logic lab=ff2_n3}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MNff2p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l85 sig_type=std_logic lab=ff2_n3}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l86 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MPia L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l89 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l90 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {abar = !a: feeds FF2 and the output buffer; small to load a lightly} 1720 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MNia L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l93 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l94 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MPio L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l97 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l98 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {out = a: drives the counter's five clock inputs (about 20 fF); 30-50 ps edges} 1720 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNio L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l102 sig_type=std_logic lab=abar}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l104 sig_type=std_logic lab=vss}
