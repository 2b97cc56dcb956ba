v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ibref}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {Balanced reference charge pump with enable} -400 -800 0 0 0.5 0.5 {}
T {Enable gating, as in the data pump} 0 -850 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MGU1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 -670 0 0 {name=l3 sig_type=std_logic lab=upl}
C {lab_pin.sym} 20 -700 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {NAND with en, equal load on up and dn} 50 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MGU2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -700 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -670 0 0 {name=l7 sig_type=std_logic lab=upl}
C {lab_pin.sym} 320 -700 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MGU3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l9 sig_type=std_logic lab=upl}
C {lab_pin.sym} 580 -700 0 0 {name=l10 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 -670 0 0 {name=l11 sig_type=std_logic lab=gu}
C {lab_pin.sym} 620 -700 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MGU4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l13 sig_type=std_logic lab=gu}
C {lab_pin.sym} 880 -700 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 -670 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -700 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MGU5P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -700 0 0 {name=l18 sig_type=std_logic lab=upl}
C {lab_pin.sym} 1220 -670 0 0 {name=l19 sig_type=std_logic lab=uph}
C {lab_pin.sym} 1220 -700 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {dump switch drive, as in the data pump} 1250 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=MGU5N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 0 {name=l21 sig_type=std_logic lab=uph}
C {lab_pin.sym} 1480 -700 0 0 {name=l22 sig_type=std_logic lab=upl}
C {lab_pin.sym} 1520 -670 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -700 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MGD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 -670 0 0 {name=l27 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1820 -700 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MGD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -700 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 -670 0 0 {name=l31 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 2120 -700 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MGD3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l33 sig_type=std_logic lab=dnl}
C {lab_pin.sym} -20 -400 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 -370 0 0 {name=l35 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MGD4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l37 sig_type=std_logic lab=gd}
C {lab_pin.sym} 280 -400 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -370 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MGD5P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l42 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 620 -370 0 0 {name=l43 sig_type=std_logic lab=dnh}
C {lab_pin.sym} 620 -400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MGD5N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l45 sig_type=std_logic lab=dnh}
C {lab_pin.sym} 880 -400 0 0 {name=l46 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 920 -370 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Up pump, 10 uA} 0 50 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MU1 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 20 230 0 0 {name=l51 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {diode for the 10 uA that bias sinks, L as in the data pump} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MU2 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l54 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 320 230 0 0 {name=l55 sig_type=std_logic lab=su}
C {lab_pin.sym} 320 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MU3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l57 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 200 0 0 {name=l58 sig_type=std_logic lab=upl}
C {lab_pin.sym} 620 230 0 0 {name=l59 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {small switches keep the charge on su low} 650 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MU4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l61 sig_type=std_logic lab=su}
C {lab_pin.sym} 880 200 0 0 {name=l62 sig_type=std_logic lab=uph}
C {lab_pin.sym} 920 230 0 0 {name=l63 sig_type=std_logic lab=dump}
C {lab_pin.sym} 920 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {Down pump, 10 uA copied from the up reference} 0 550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MR1 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l66 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 20 730 0 0 {name=l67 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 700 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {same device as MU2, so up and down share one reference current} 50 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MD1 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 700 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 730 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l72 sig_type=std_logic lab=vss}
T {diode, twice the data pump's 4/4 for twice its current} 350 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MD2 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l73 sig_type=std_logic lab=sd}
C {lab_pin.sym} 580 700 0 0 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 730 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l77 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 880 700 0 0 {name=l78 sig_type=std_logic lab=dnh}
C {lab_pin.sym} 920 730 0 0 {name=l79 sig_type=std_logic lab=sd}
C {lab_pin.sym} 920 700 0 0 {name=l80 sig_type=std_logic lab=vss}
T {twice the data pump's switch for twice its current} 950 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MD4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l81 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1180 700 0 0 {name=l82 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1220 730 0 0 {name=l83 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1220 700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {Dump follower, NMOS input for vctrl above 0.75 V} 0 1050 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MBN1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 sig_type=std_logic lab=bnd}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 1230 0 0 {name=l87 sig_type=std_logic lab=bnt}
C {lab_pin.sym} 20 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MBN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l89 sig_type=std_logic lab=dump}
C {lab_pin.sym} 280 1200 0 0 {name=l90 sig_type=std_logic lab=dump}
C {lab_pin.sym} 320 1230 0 0 {name=l91 sig_type=std_logic lab=bnt}
C {lab_pin.sym} 320 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MBN3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l94 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 620 1230 0 0 {name=l95 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 620 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MBN4 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l98 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 920 1230 0 0 {name=l99 sig_type=std_logic lab=dump}
C {lab_pin.sym} 920 1200 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MBN5 W=8 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l101 sig_type=std_logic lab=bnt}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {20 uA, enough for the steered 10 uA} 1250 1150 0 0 0.2 0.2 {}
T {Dump follower, PMOS input for vctrl below 0.9 V} 0 1550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MBP5 W=20 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l106 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 20 1730 0 0 {name=l107 sig_type=std_logic lab=bpt}
C {lab_pin.sym} 20 1700 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {20 uA} 50 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MBP1 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l109 sig_type=std_logic lab=bpt}
C {lab_pin.sym} 280 1700 0 0 {name=l110 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 1730 0 0 {name=l111 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 320 1700 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=MBP2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l113 sig_type=std_logic lab=bpt}
C {lab_pin.sym} 580 1700 0 0 {name=l114 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 1730 0 0 {name=l115 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 1700 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MBP3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l117 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 880 1700 0 0 {name=l118 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 920 1730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1700 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MBP4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l121 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1180 1700 0 0 {name=l122 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 1220 1730 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l124 sig_type=std_logic lab=vss}
T {Decoupling} 0 2050 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l125 sig_type=std_logic lab=dump}
C {lab_pin.sym} 0 2230 0 0 {name=l126 sig_type=std_logic lab=vss}
T {0.8 pF smooths the steered current, so the followers carry only its average} 50 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MC1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l128 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 320 2230 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2200 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {gate capacitors hold the mirror gates against the switching} 350 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MC2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2200 0 0 {name=l132 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 2230 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2200 0 0 {name=l134 sig_type=std_logic lab=vss}
