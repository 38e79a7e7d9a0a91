v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lobuf: CML-to-CMOS converter and inverter chain; out is in phase with inp} -400 -370 0 0 0.6 0.6 {}
T {Inputs AC-coupled (any CML common mode), each into a self-biased inverter; the inn side only loads div2 like the inp side.} -400 -270 0 0 0.3 0.3 {}
T {Into 100 fF at 1.84 GHz: duty 50.7 % tt, 50.6 % ss, 50.8 % ff; 0.99 mW at tt (0.87 ss, 1.17 ff) including the load.} -400 -220 0 0 0.3 0.3 {}
T {About 220 ps from the input crossing to out at tt; 10-90 % rise 143 ps into 100 fF, 50 ps into the prescaler (22 fF).} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIA W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ga}
T {AC coupling 32 fF: drops the CML common mode; in series with the gate, about 8 fF of load on div2} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RFA L=45 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=vss}
T {self-bias at the trip point, about 42 kOhm: settles within ns, high-pass corner far below 1.75 GHz} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1A L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l7 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 350 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l9 sig_type=std_logic lab=vss}
T {input inverter, 4 x minimum: its area sets the delay matching between buffers (I/Q error under mismatch)} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP1A L=0.15 W=5.04 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l10 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l11 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 450 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {PMOS 3 x NMOS: trip point at vdd/2 in every stage, so the duty cycle passes unchanged} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CIB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 670 0 0 {name=l15 sig_type=std_logic lab=gb}
T {AC coupling 32 fF: drops the CML common mode; in series with the gate, about 8 fF of load on div2} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RFB L=45 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l16 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l17 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=vss}
T {self-bias at the trip point, about 42 kOhm: settles within ns, high-pass corner far below 1.75 GHz} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN1B L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l19 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l20 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 990 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l22 sig_type=std_logic lab=vss}
T {twin of MN1A on inn: div2 outputs see equal loads on inp and inn; b1 drives nothing} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MP1B L=0.15 W=5.04 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l23 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l24 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {PMOS 3 x NMOS: trip point at vdd/2 in every stage, so the duty cycle passes unchanged} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MN2 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l27 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l28 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l30 sig_type=std_logic lab=vss}
T {restores rail-to-rail swing} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP2 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l31 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l32 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {PMOS 3 x NMOS: trip point at vdd/2 in every stage, so the duty cycle passes unchanged} 220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l35 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l36 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l38 sig_type=std_logic lab=vss}
T {pre-driver, fan-out about 3.5} 220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MP3 L=0.15 W=3.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l39 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l40 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {PMOS 3 x NMOS: trip point at vdd/2 in every stage, so the duty cycle passes unchanged} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MN4 L=0.15 W=3.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l44 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l46 sig_type=std_logic lab=vss}
T {output driver for 100 fF of mixer load: edges done well within a half period at ss} 220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MP4 L=0.15 W=9.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l48 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {PMOS 2.7 x NMOS: equal rise and fall delays into 100 fF, duty 50 %} 220 2070 0 0 0.3 0.3 {}
