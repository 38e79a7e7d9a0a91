v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter} -400 -420 0 0 0.6 0.6 {}
T {Passive third-order loop filter: R1 C1 series and C2 at cpout, then R3 C3 to vctrl.} -400 -320 0 0 0.3 0.3 {}
T {Zero 1/(2 pi R1 C1) = 0.52 MHz; C1/C2 = 23; R3 with C3, its parasitics and the 13.7 fF oscillator input alone 30 MHz; the sections interact: fitted poles 8.6 and 35 MHz at tt (pfdcp bench).} -400 -270 0 0 0.3 0.3 {}
T {R1 is built of the unit (res_high_po_1p41, L = 32.6 um) that the pump uses for Rref.} -400 -220 0 0 0.3 0.3 {}
T {preset high ties vctrl and C1 to vmid through NMOS switches.} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=cpout}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=preset}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vmid}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1a L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1 = 6 units = 47 kOhm, three times the pump Rref: Icp R1 = 7.65 V at code 8 (tt, pfdcp bench), so the codes the logic sets (rtl/pump_trim.sv) give 1.2-3.0 MHz over the bands [DR-14]} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=R1b L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 0 190 0 0 {name=l5 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=vss}
T {R1 unit; the pump Rref is 2 such units} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=R1c L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l7 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 0 350 0 0 {name=l8 sig_type=std_logic lab=r1c}
C {devices/lab_pin.sym} -20 320 0 0 {name=l9 sig_type=std_logic lab=vss}
T {R1 unit} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 480 0 0 {name=R1d L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l10 sig_type=std_logic lab=r1c}
C {devices/lab_pin.sym} 0 510 0 0 {name=l11 sig_type=std_logic lab=r1d}
C {devices/lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=vss}
T {R1 unit} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=R1e L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l30 sig_type=std_logic lab=r1d}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l31 sig_type=std_logic lab=r1e}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {R1 unit} 1220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 160 0 0 {name=R1f L=32.6 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l33 sig_type=std_logic lab=r1e}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l34 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 980 160 0 0 {name=l35 sig_type=std_logic lab=vss}
T {R1 unit, the sixth} 1220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C1 W=40.4 L=40.4 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l13 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l14 sig_type=std_logic lab=vss}
T {C1 = 2 x 3.29 pF = 6.6 pF: zero 1/(2 pi R1 C1) at 0.52 MHz, bandwidth/5} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C2 W=11.2 L=11.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l15 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 0 830 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C2 = 0.26 pF; with about 33 fF of R1 and R3 poly-to-substrate, 0.29 pF = C1/23} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 960 0 0 {name=R3 L=315 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l17 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 0 990 0 0 {name=l18 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 960 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R3 = 75 kOhm: third pole at 10 x bandwidth} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=C3 W=3.9 L=3.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l20 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l21 sig_type=std_logic lab=vss}
T {C3 = 34 fF; with 26 fF of R3 poly-to-substrate and switch drain and the oscillator input as measured (13.7 fF, vco bench), 74 fF: R3 C3 pole scaled with the bandwidth} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l22 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l23 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l24 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l25 sig_type=std_logic lab=vss}
T {preset switch on vctrl: only an NMOS (no vdd here); Vgs 0.9 V at vmid} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MS2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l26 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l27 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l28 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l29 sig_type=std_logic lab=vss}
T {preset switch on C1: a few kOhm, 13 pF settles in about 0.1 us} 220 1430 0 0 0.3 0.3 {}
