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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ibup}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {Charge pump with enable} -400 -1000 0 0 0.5 0.5 {}
T {Enable gating} 0 -850 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MGU1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=upl}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {NAND with en, equal load on up and dn} 50 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MGU2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -570 0 0 {name=l7 sig_type=std_logic lab=upl}
C {lab_pin.sym} 320 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MGU3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 sig_type=std_logic lab=upl}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 -370 0 0 {name=l11 sig_type=std_logic lab=gu}
C {lab_pin.sym} 20 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MGU4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l13 sig_type=std_logic lab=gu}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MGU5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=upl}
C {lab_pin.sym} 620 -570 0 0 {name=l19 sig_type=std_logic lab=uph}
C {lab_pin.sym} 620 -600 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MGU6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l21 sig_type=std_logic lab=uph}
C {lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=upl}
C {lab_pin.sym} 620 -370 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MGD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 -570 0 0 {name=l27 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 920 -600 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MGD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -570 0 0 {name=l31 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1220 -600 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MGD3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l33 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 880 -400 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 -370 0 0 {name=l35 sig_type=std_logic lab=gd}
C {lab_pin.sym} 920 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MGD4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l37 sig_type=std_logic lab=gd}
C {lab_pin.sym} 880 -200 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MGD5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -600 0 0 {name=l42 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1520 -570 0 0 {name=l43 sig_type=std_logic lab=dnh}
C {lab_pin.sym} 1520 -600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MGD6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l45 sig_type=std_logic lab=dnh}
C {lab_pin.sym} 1480 -400 0 0 {name=l46 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1520 -370 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Up pump, 10 uA, and the 5 uA branch for the down pump} 0 50 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MU1 W=20 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 20 330 0 0 {name=l51 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 20 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {diode for the 10 uA that bias sinks, two units of W=20 L=4, the W/L that holds the up source up to vctrl 1.35 V at 1.71 V} 50 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MU2 W=20 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l54 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 320 330 0 0 {name=l55 sig_type=std_logic lab=su}
C {lab_pin.sym} 320 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MU5 W=20 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l132 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 620 330 0 0 {name=l133 sig_type=std_logic lab=dnbias}
C {lab_pin.sym} 620 300 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {one unit, 5 uA into the down diode. MU2, MU1 and MU5 are drawn as one common-centroid row (MU2 MU1 MU5 MU1 MU2, a dummy at each end), so the ratio rests on MU2 against MU5 and MD2 against MD1 only.} 650 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MU3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l57 sig_type=std_logic lab=su}
C {lab_pin.sym} 280 600 0 0 {name=l58 sig_type=std_logic lab=upl}
C {lab_pin.sym} 320 630 0 0 {name=l59 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {small switches keep the charge on su low} 350 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MU4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 600 0 0 {name=l62 sig_type=std_logic lab=uph}
C {lab_pin.sym} 620 630 0 0 {name=l63 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {Down pump, 5 uA} 0 950 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MD1 W=4 L=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l65 sig_type=std_logic lab=dnbias}
C {lab_pin.sym} -20 1500 0 0 {name=l66 sig_type=std_logic lab=dnbias}
C {lab_pin.sym} 20 1530 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l68 sig_type=std_logic lab=vss}
T {diode for the 5 uA from MU5, two units of W=4 L=8. A W/L of 1 keeps MD2 saturated at vctrl 0.35 V and the long units match it, drawn MD2 MD1 MD1 MD2 with dummies.} 50 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MD2 W=4 L=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l69 sig_type=std_logic lab=sd}
C {lab_pin.sym} 280 1500 0 0 {name=l70 sig_type=std_logic lab=dnbias}
C {lab_pin.sym} 320 1530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MD3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l73 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 280 1200 0 0 {name=l74 sig_type=std_logic lab=dnh}
C {lab_pin.sym} 320 1230 0 0 {name=l75 sig_type=std_logic lab=sd}
C {lab_pin.sym} 320 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MD4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l77 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 1200 0 0 {name=l78 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 620 1230 0 0 {name=l79 sig_type=std_logic lab=sd}
C {lab_pin.sym} 620 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Dump follower, NMOS input for vctrl above 0.75 V} 1200 50 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MBN1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l81 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 1180 500 0 0 {name=l82 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 530 0 0 {name=l83 sig_type=std_logic lab=bnt}
C {lab_pin.sym} 1220 500 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MBN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l85 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1480 500 0 0 {name=l86 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 530 0 0 {name=l87 sig_type=std_logic lab=bnt}
C {lab_pin.sym} 1520 500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MBN3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l90 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 1220 330 0 0 {name=l91 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 1220 300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MBN4 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l94 sig_type=std_logic lab=bnd}
C {lab_pin.sym} 1520 330 0 0 {name=l95 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 300 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 700 0 0 {name=MBN5 W=4 L=8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 670 0 0 {name=l97 sig_type=std_logic lab=bnt}
C {lab_pin.sym} 1330 700 0 0 {name=l98 sig_type=std_logic lab=dnbias}
C {lab_pin.sym} 1370 730 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 700 0 0 {name=l100 sig_type=std_logic lab=vss}
T {20 uA, enough for the steered 10 uA, outside the matched rows} 1400 650 0 0 0.2 0.2 {}
T {Dump follower, PMOS input for vctrl below 0.9 V} 2100 50 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 300 0 0 {name=MBP5 W=20 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 300 0 0 {name=l102 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 2270 330 0 0 {name=l103 sig_type=std_logic lab=bpt}
C {lab_pin.sym} 2270 300 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {20 uA} 2300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MBP1 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l105 sig_type=std_logic lab=bpt}
C {lab_pin.sym} 2080 500 0 0 {name=l106 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2120 530 0 0 {name=l107 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 2120 500 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MBP2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l109 sig_type=std_logic lab=bpt}
C {lab_pin.sym} 2380 500 0 0 {name=l110 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2420 530 0 0 {name=l111 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2420 500 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MBP3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l113 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 2080 700 0 0 {name=l114 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 2120 730 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MBP4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l117 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2380 700 0 0 {name=l118 sig_type=std_logic lab=bpd}
C {lab_pin.sym} 2420 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l120 sig_type=std_logic lab=vss}
T {Decoupling} 1200 950 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l121 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1200 1230 0 0 {name=l122 sig_type=std_logic lab=vss}
T {0.8 pF smooths the steered current, so the followers carry only its average} 1250 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MC1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l124 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 1620 1230 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MC2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1200 0 0 {name=l128 sig_type=std_logic lab=dnbias}
C {lab_pin.sym} 1920 1230 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1200 0 0 {name=l130 sig_type=std_logic lab=vss}
