v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier (n+ diffusion resistor, unequal lengths) with start-up, four 20 uA PMOS outputs, vmid = vdd/2.} -400 -320 0 0 0.6 0.6 {}
T {en high enables; en low: pb at vdd, nb at vss, divider open, no supply current.} -400 -220 0 0 0.3 0.3 {}
T {Outputs source into the users' diode-connected nfets; compliance 0 V to vdd-0.3 V (tt).} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=ib0}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=ib3}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=vmid}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {core PMOS diode, 10 uA; L=2 for matching and output resistance, W/L=8 keeps Vsd(sat) near 0.15 V} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {core PMOS mirror 1:1 into MN1} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1 L=0.5 W=2.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {core NMOS diode, 10 uA; L=0.5: its threshold lies above MN2's at L=1 (halo), which adds about 30 mV, nearly flat in temperature, to V(rs); W/L=30, moderate inversion} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN2 L=1 W=5 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K=4 beside MN1 (W/L=120): V(rs) = n Vt ln K (PTAT, 51 mV) + the threshold step (about 30 mV, flat) = 82 mV at tt, rising about 1.5e-3/K (75-96 mV over -40 to 125 C)} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_nd.sym} 0 640 0 0 {name=RS W=4 L=273 mult=1 model=res_generic_nd spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l17 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 0 670 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets 10 uA in the core: n+ diffusion, 8.2 k (68 squares); its TC1 +1.42e-3/K matches V(rs), so I = V(rs)/R is flat in temperature; +-10 % sheet, the kit's tightest; W=4 holds the active-width corner to 1 %; body vss, junctions reverse-biased by under 0.1 V} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MO0 L=2 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l20 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {ib0 -> vco_core: 2 x core = 20 uA; flat to vdd-0.3 V} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MO1 L=2 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l24 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {ib1 -> div2: 20 uA} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MO2 L=2 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l28 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {ib2 -> dtc: 20 uA} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MO3 L=2 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l32 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {ib3 -> cp: 20 uA} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MSU1 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l36 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {start-up: weak pull-up (about 1 uA), on only while en is high; L=10, not 20: the L=20 bin stops ngspice at ss, 125 C (negative Pclm)} 220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSU2 L=1 W=5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l40 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l43 sig_type=std_logic lab=vss}
T {start-up: once the core runs it holds su near vss (under 10 mV), MSU3 off; W/L=25 for nb at 0.55-0.71 V over the corners} 220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MSU3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l45 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l46 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l47 sig_type=std_logic lab=vss}
T {start-up: with su high it lifts nb from vdd (follower, tens of uA, W/L 0.42/1); it never ties pb to nb, which made a stable low-current state cold at 1.8 V} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MSU4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l48 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l51 sig_type=std_logic lab=vss}
T {start-up off while disabled} 220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l52 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {disable: en low ties pb to vdd, all PMOS off} 220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l56 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l57 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l59 sig_type=std_logic lab=vss}
T {disable: en low ties nb to vss} 220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l60 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {en inverter} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l67 sig_type=std_logic lab=vss}
T {en inverter} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MPV L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l68 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l69 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {vmid divider switch, W=4: its on-resistance leaves vmid 1.5 % under vdd/2 (0.887 V at tt)} 220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2880 0 0 {name=RV1 L=31 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 2850 0 0 {name=l72 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 0 2910 0 0 {name=l73 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l74 sig_type=std_logic lab=vss}
T {vmid divider top, ~32 k: 2 x 32 k gives a 16 k source, 16 k x 13 pF = 0.21 us} 220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3040 0 0 {name=RV2 L=31 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 3010 0 0 {name=l75 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l77 sig_type=std_logic lab=vss}
T {vmid divider bottom, same resistor as RV1 so vmid = vdd/2 at every corner} 220 3030 0 0 0.3 0.3 {}
