v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML master-slave divide-by-2, clocked by the oscillator tank nodes} -400 -620 0 0 0.6 0.6 {}
T {Clock: ckp/ckn AC-coupled (MIM) and re-biased inside, so any tank common mode works (1.0 and 1.6 V checked); >= 0.25 V peak each side.} -400 -520 0 0 0.3 0.3 {}
T {Load on each tank node at 3.68 GHz: 21.7 fF in parallel with 31 kOhm at tt (22.1 fF ss, 21.2 fF ff; limit 25 fF).} -400 -470 0 0 0.3 0.3 {}
T {Outputs (CML): ip/in = I from the master latch, qp/qn = Q from the slave; Q lags I by 90 deg.} -400 -420 0 0 0.3 0.3 {}
T {Output levels at 1.84 GHz: high about vdd - 0.09 V, low about vdd - 0.6 V; mean 1.47 V at tt (1.34 V ss, 1.61 V ff);} -400 -370 0 0 0.3 0.3 {}
T {  0.51 V peak-to-peak each side at tt (0.54 ss, 0.48 ff), each output loaded by three lobuf inputs and 10 fF of wiring.} -400 -320 0 0 0.3 0.3 {}
T {Supply: 1.65 mA from vdd at tt (two 0.8 mA tails, 20 uA clock bias) plus the 20 uA into ib; pin ib at 0.89 V.} -400 -270 0 0 0.3 0.3 {}
T {Divides from 3.5 GHz up to the 9 GHz scan ceiling at tt and ff, 7.75 GHz at ss, with the buffers loaded (div bench).} -400 -220 0 0 0.3 0.3 {}
T {I/Q error at its outputs 0.07-0.09 deg nominal; 0.7-2.5 deg over the five fixed mismatch seeds at tt.} -400 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ip}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=in}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=qp}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=qn}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 uA reference diode; the ib pin sits at about 0.89 V at every corner} 220 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MB3 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA copy into the clock bias diode MP1} 220 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MP1 L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt diode, wide: clock gate bias vdd - |Vgs| = 1.34 V (1.31 ss, 1.42 ff), follows vdd as the output CM does; tails keep 0.32 V or more} 220 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CC1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l13 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l14 sig_type=std_logic lab=gp}
T {AC coupling, 98 fF MIM: blocks the tank CM (1.0-1.6 V), passes about 78 % of the swing} 220 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CC2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l15 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 0 670 0 0 {name=l16 sig_type=std_logic lab=gn}
T {AC coupling} 220 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RB1 L=40 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l17 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 0 830 0 0 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l19 sig_type=std_logic lab=vss}
T {clock gate bias feed, about 37 kOhm: high-pass corner about 35 MHz; plain high_po (no voltage-dependent model) keeps the operating point easy} 220 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 960 0 0 {name=RB2 L=40 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l20 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 0 990 0 0 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 sig_type=std_logic lab=vss}
T {clock gate bias} 220 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MTm L=0.3 W=1 nf=1 mult=44 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l23 sig_type=std_logic lab=msx}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tail, 44 x MB1: about 0.8 mA at every corner; L=0.3 for a steady mirror} 220 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MC1m L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l27 sig_type=std_logic lab=mta}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l28 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l29 sig_type=std_logic lab=msx}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l30 sig_type=std_logic lab=vss}
T {clock pair, regular Vt (lower offset than lvt), W=10: steers the tail with about 0.2 V peak at the gate; most of the 21.7 fF tank load} 220 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MC2m L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l31 sig_type=std_logic lab=mha}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l32 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l33 sig_type=std_logic lab=msx}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {clock pair, hold side} 220 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MD1m L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l35 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l36 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l37 sig_type=std_logic lab=mta}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l38 sig_type=std_logic lab=vss}
T {track pair, lvt, wide for low current density: gm*RL about 2} 220 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MD2m L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l39 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l40 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l41 sig_type=std_logic lab=mta}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l42 sig_type=std_logic lab=vss}
T {track pair} 220 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MH1m L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l43 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l44 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l45 sig_type=std_logic lab=mha}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l46 sig_type=std_logic lab=vss}
T {hold pair, lvt: loop gain gm*RL about 2; the divider still toggles at 7.75 GHz at ss} 220 1910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=MH2m L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l47 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l48 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l49 sig_type=std_logic lab=mha}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l50 sig_type=std_logic lab=vss}
T {hold pair} 220 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2240 0 0 {name=RL1m L=2.3 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l52 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l53 sig_type=std_logic lab=vss}
T {load, about 0.75 kOhm: 0.51 V peak-to-peak each side at 0.8 mA (tt)} 220 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2400 0 0 {name=RL2m L=2.3 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l55 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {load} 220 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MTs L=0.3 W=1 nf=1 mult=44 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l57 sig_type=std_logic lab=ssx}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l58 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {tail, 44 x MB1: about 0.8 mA at every corner; L=0.3 for a steady mirror} 220 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MC1s L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l61 sig_type=std_logic lab=sta}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l62 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l63 sig_type=std_logic lab=ssx}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {clock pair, regular Vt (lower offset than lvt), W=10: steers the tail with about 0.2 V peak at the gate; most of the 21.7 fF tank load} 220 2710 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MC2s L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l65 sig_type=std_logic lab=sha}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l66 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l67 sig_type=std_logic lab=ssx}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l68 sig_type=std_logic lab=vss}
T {clock pair, hold side} 220 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3040 0 0 {name=MD1s L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l69 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l70 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l71 sig_type=std_logic lab=sta}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l72 sig_type=std_logic lab=vss}
T {track pair, lvt, wide for low current density: gm*RL about 2} 220 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MD2s L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l73 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l74 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l75 sig_type=std_logic lab=sta}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {track pair} 1820 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 160 0 0 {name=MH1s L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l77 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l78 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l79 sig_type=std_logic lab=sha}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l80 sig_type=std_logic lab=vss}
T {hold pair, lvt: loop gain gm*RL about 2; the divider still toggles at 7.75 GHz at ss} 1820 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 320 0 0 {name=MH2s L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l81 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l82 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l83 sig_type=std_logic lab=sha}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l84 sig_type=std_logic lab=vss}
T {hold pair} 1820 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 480 0 0 {name=RL1s L=2.3 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l86 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l87 sig_type=std_logic lab=vss}
T {load, about 0.75 kOhm: 0.51 V peak-to-peak each side at 0.8 mA (tt)} 1820 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 640 0 0 {name=RL2s L=2.3 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l89 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l90 sig_type=std_logic lab=vss}
T {load} 1820 630 0 0 0.3 0.3 {}
