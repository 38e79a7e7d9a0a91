v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump} -400 -420 0 0 0.6 0.6 {}
T {Current-steering charge pump, 165 uA at code 8 (icp3..0 = 1000) at tt. Icp = 4 I0 (8 + code)/15, I0 = (vdd/3)/Rref = 38.7 uA.} -400 -320 0 0 0.3 0.3 {}
T {Rref is a third of R1 in the same res_high_po_1p41, so Icp8 R1 = 4 (16/15) 3 vdd/3 = 7.7 V at 1.8 V (measured 7.7), whatever the resistor corner.} -400 -270 0 0 0.3 0.3 {}
T {Up and down sources are cascoded (low-voltage cascode mirrors); the unity-gain buffer keeps the dump node at out.} -400 -220 0 0 0.3 0.3 {}
T {Trim law: Icp8 (1 + (code - 8)/16), 0.5 to 1.44 Icp8, the law the logic sets the code by (rtl/pump_trim.sv) [DR-14]. Icp follows vdd (Vref = vdd/3): +-5 % with the supply.} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=icp3}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=icp2}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=icp1}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=icp0}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNib L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode: 20 uA, L=2 for mirror accuracy} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNb1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the PMOS bias diode} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPVB L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS bias diode, 20 uA} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNb2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
T {20 uA for the PMOS cascode bias} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPcb L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS cascode bias: W/L a quarter of the source density, Vsg + Vov} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RD1a L=260.8 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 830 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 sig_type=std_logic lab=vss}
T {divider top: 2 x 62 kOhm, same type and width as R1} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 960 0 0 {name=RD1b L=260.8 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l24 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 0 990 0 0 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=vss}
T {divider top} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1120 0 0 {name=RD2 L=260.8 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l27 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l29 sig_type=std_logic lab=vss}
T {divider bottom: Vref = vdd/3 = 0.60 V, 9.7 uA} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=CVR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l30 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l31 sig_type=std_logic lab=vss}
T {filters vdd noise on Vref: 0.8 pF with 41 kOhm} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPot L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l32 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {OTA tail 20 uA} 220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MPo1 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l36 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l37 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l38 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l39 sig_type=std_logic lab=ot}
T {lvt pair, feedback side (diode side)} 220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MPo2 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l40 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l41 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l42 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l43 sig_type=std_logic lab=ot}
T {lvt pair: common mode 0.6 V} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNo1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l44 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l45 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l47 sig_type=std_logic lab=vss}
T {OTA mirror load} 220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNo2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l48 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l49 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l51 sig_type=std_logic lab=vss}
T {OTA mirror load, output vpa} 220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2240 0 0 {name=CNG W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l52 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {dominant pole of the reference loop, 0.3 pF to vdd} 220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPA L=1 W=2 nf=1 mult=15 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l54 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l55 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {I0 source: 15 units of I0/15 = 2.58 uA, I0 = Vref/Rref = 38.7 uA; one unit is one trim step, Icp8/64} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2560 0 0 {name=RREFa L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l58 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l59 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Rref: two units of R1/6 (R1/3): Icp8 R1 = 4 (16/15) 3 Vref} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2720 0 0 {name=RREFb L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 2690 0 0 {name=l61 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 0 2750 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l63 sig_type=std_logic lab=vss}
T {Rref, second unit} 220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPT0 L=1 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l64 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l65 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {trim base, 8 units: Iset = (8 + code) I0/15, so Icp = Icp8 (1 + (code - 8)/16) as rtl/pump_trim.sv assumes [DR-14]} 220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MPT1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l68 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l69 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {trim lsb, 1 unit = 6.25 % of Icp at code 8 (code 0: 0.5 Icp8, code 15: 1.44 Icp8)} 220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPT2 L=1 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l72 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l73 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {trim bit 1, 2 units} 1220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MPT3 L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l76 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 980 160 0 0 {name=l77 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {trim bit 2, 4 units} 1220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPT4 L=1 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l80 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 980 320 0 0 {name=l81 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {trim msb, 8 units} 1220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l84 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 480 0 0 {name=l85 sig_type=std_logic lab=icpb0}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l86 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {trim switch, on for bit high} 1220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MPS2 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l88 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 640 0 0 {name=l89 sig_type=std_logic lab=icpb1}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l90 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {trim switch} 1220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPS3 L=0.15 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l92 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 800 0 0 {name=l93 sig_type=std_logic lab=icpb2}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l94 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {trim switch} 1220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MPS4 L=0.15 W=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l96 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 960 0 0 {name=l97 sig_type=std_logic lab=icpb3}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l98 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {trim switch} 1220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l100 sig_type=std_logic lab=icpb0}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l101 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {bit inverter} 1220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1280 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l104 sig_type=std_logic lab=icpb0}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l105 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 1020 1310 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l107 sig_type=std_logic lab=vss}
T {bit inverter} 1220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l108 sig_type=std_logic lab=icpb1}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l109 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1020 1410 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {bit inverter} 1220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l112 sig_type=std_logic lab=icpb1}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l113 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l115 sig_type=std_logic lab=vss}
T {bit inverter} 1220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1760 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1790 0 1 {name=l116 sig_type=std_logic lab=icpb2}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l117 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {bit inverter} 1220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1890 0 1 {name=l120 sig_type=std_logic lab=icpb2}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l121 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 1020 1950 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1920 0 1 {name=l123 sig_type=std_logic lab=vss}
T {bit inverter} 1220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2080 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2110 0 1 {name=l124 sig_type=std_logic lab=icpb3}
C {devices/lab_pin.sym} 980 2080 0 0 {name=l125 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {bit inverter} 1220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2240 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2210 0 1 {name=l128 sig_type=std_logic lab=icpb3}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l129 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 1020 2270 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2240 0 1 {name=l131 sig_type=std_logic lab=vss}
T {bit inverter} 1220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MPBIAS L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l132 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l133 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {I0 x 4/15 = 10 uA for the NMOS cascode bias} 1220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2560 0 0 {name=MNcb L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2530 0 1 {name=l136 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l137 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1020 2590 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2560 0 1 {name=l139 sig_type=std_logic lab=vss}
T {NMOS cascode bias: quarter density, Vgs + Vov} 1220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2720 0 0 {name=MNB L=2 W=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2690 0 1 {name=l140 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 980 2720 0 0 {name=l141 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 2750 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2720 0 1 {name=l143 sig_type=std_logic lab=vss}
T {Iset reference, 4 units; W L = 32 um2 a unit for up/down matching} 1220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2880 0 0 {name=MNBc L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2850 0 1 {name=l144 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 2880 0 0 {name=l145 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1020 2910 0 1 {name=l146 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 2880 0 1 {name=l147 sig_type=std_logic lab=vss}
T {its cascode, the density of the down cascode (1 of its 4)} 1220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3040 0 0 {name=MNDN L=2 W=16 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3010 0 1 {name=l148 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 980 3040 0 0 {name=l149 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 3070 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3040 0 1 {name=l151 sig_type=std_logic lab=vss}
T {down source, 16 units: 4 Iset = 165 uA at code 8} 1220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNDNc L=0.5 W=10 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l152 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l153 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l154 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l155 sig_type=std_logic lab=vss}
T {down cascode, 4 x 10/0.5: its drain swings with out at every pulse, so its size sets the charge shared with C2; 16 units gave 77 % detector gain into the filter, 4 give 89 % (doc/notes/pfdcp-detector-gain.md), match 1.5 %} 2220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNC L=2 W=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l156 sig_type=std_logic lab=yc}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l157 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l159 sig_type=std_logic lab=vss}
T {copy of Iset to the PMOS reference} 2220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MNCc L=0.5 W=10 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l160 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l161 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l162 sig_type=std_logic lab=yc}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l163 sig_type=std_logic lab=vss}
T {its cascode} 2220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=MPB L=2 W=40 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l164 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l165 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {PMOS reference, 4 units of 40/2 for up/down matching} 2220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPBc L=0.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l168 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l169 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l170 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {its cascode, the density of the up cascode (1 of its 4)} 2220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPUP L=2 W=40 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l172 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l173 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {up source, 16 units: 4 Iset} 2220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=MPUPc L=0.5 W=20 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l176 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l177 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l178 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {up cascode, 4 x 20/0.5: small drain (sp) for the detector gain, as the down cascode} 2220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1120 0 0 {name=MSUo L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l180 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l181 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l182 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {up to out when up is high; lvt steers near mid-swing. 10 um, not wider: the channel charge grows with vctrl, so 17 um moved the static offset by -78 ps/V at ss (-32.7 ps in the loop at 1.04 V); 10 um: -13 ps/V, +6 to +11 ps at every corner over 0.70-1.05 V into the drawn filter (doc/notes/loop-ss-static-error.md)} 2220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1280 0 0 {name=MSUd L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l184 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l185 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l186 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {up to the dump node otherwise} 2220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1440 0 0 {name=MSDo L=0.15 W=7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l188 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l189 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l190 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2020 1440 0 1 {name=l191 sig_type=std_logic lab=vss}
T {down from out when dn is high; lvt like the up switches} 2220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1600 0 0 {name=MSDd L=0.15 W=7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l192 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l193 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l194 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l195 sig_type=std_logic lab=vss}
T {down from the dump node otherwise} 2220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1760 0 0 {name=MNbt L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l196 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l197 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1760 0 1 {name=l199 sig_type=std_logic lab=vss}
T {buffer tail 20 uA} 2220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1920 0 0 {name=MB1 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1890 0 1 {name=l200 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1980 1920 0 0 {name=l201 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l202 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2020 1920 0 1 {name=l203 sig_type=std_logic lab=vss}
T {lvt pair: works down to about 0.6 V} 2220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2080 0 0 {name=MB2 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2050 0 1 {name=l204 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1980 2080 0 0 {name=l205 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 2110 0 1 {name=l206 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2020 2080 0 1 {name=l207 sig_type=std_logic lab=vss}
T {lvt pair, input from out} 2220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2240 0 0 {name=MBL1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l208 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1980 2240 0 0 {name=l209 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 2020 2210 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 2240 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {lvt mirror load: input range up to 1.5 V} 2220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2400 0 0 {name=MBL2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l212 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l213 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {lvt mirror load} 2220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2560 0 0 {name=MBo L=1 W=4 nf=1 mult=48 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2590 0 1 {name=l216 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1980 2560 0 0 {name=l217 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 2560 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {output: sources the sink plus a whole down current} 2220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2720 0 0 {name=MNbs L=2 W=4 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2690 0 1 {name=l220 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1980 2720 0 0 {name=l221 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 2750 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2720 0 1 {name=l223 sig_type=std_logic lab=vss}
T {output sink 240 uA: takes the whole up current at code 15 (1.44 Icp8 = 237 uA)} 2220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2880 0 0 {name=CBC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2850 0 0 {name=l224 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2000 2910 0 0 {name=l225 sig_type=std_logic lab=dump}
T {Miller compensation 0.2 pF} 2220 2870 0 0 0.3 0.3 {}
