v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -480 0 0 {name=p4 lab=err}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ref}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {Half-rate linear phase detector} -400 -900 0 0 0.5 0.5 {}
T {Data latch, ck} 0 -750 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=ML1_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pass gate, transparent while its clock is high} 50 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=ML1_2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -570 0 0 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=ML1_3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 -570 0 0 {name=l11 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 320 -600 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=ML1_4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=ML1_5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 620 -570 0 0 {name=l19 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 620 -600 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {clocked keeper, off while transparent} 650 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=ML1_6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l21 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -370 0 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=ML1_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 -170 0 0 {name=l27 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 620 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=ML1_8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 620 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=ML1_9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l34 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 920 -570 0 0 {name=l35 sig_type=std_logic lab=q1}
C {lab_pin.sym} 920 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {buffer keeps the XOR load off the storage node} 950 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=ML1_10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l37 sig_type=std_logic lab=q1}
C {lab_pin.sym} 880 -400 0 0 {name=l38 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 920 -370 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Data latch, ckb} 0 250 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=ML2_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=ML2_2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l47 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=ML2_3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l50 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 430 0 0 {name=l51 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 320 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=ML2_4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=ML2_5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=kp2}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=ML2_6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 sig_type=std_logic lab=kp2}
C {lab_pin.sym} 580 600 0 0 {name=l62 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 630 0 0 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=ML2_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l65 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 800 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 830 0 0 {name=l67 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 620 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=ML2_8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l69 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 580 1000 0 0 {name=l70 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 620 1030 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=ML2_9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l74 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 920 430 0 0 {name=l75 sig_type=std_logic lab=q2}
C {lab_pin.sym} 920 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=ML2_10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 sig_type=std_logic lab=q2}
C {lab_pin.sym} 880 600 0 0 {name=l78 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 920 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Retiming latch, ckb} 1400 -750 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=ML3_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l81 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1380 -400 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1420 -370 0 0 {name=l83 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1420 -400 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=ML3_2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l85 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1380 -600 0 0 {name=l86 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 -570 0 0 {name=l87 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1420 -600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=ML3_3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -600 0 0 {name=l90 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1720 -570 0 0 {name=l91 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 1720 -600 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=ML3_4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l93 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 1680 -400 0 0 {name=l94 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1720 -370 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -400 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=ML3_5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l98 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 2020 -570 0 0 {name=l99 sig_type=std_logic lab=kp3}
C {lab_pin.sym} 2020 -600 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=ML3_6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l101 sig_type=std_logic lab=kp3}
C {lab_pin.sym} 1980 -400 0 0 {name=l102 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 -370 0 0 {name=l103 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2020 -400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=ML3_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l105 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1980 -200 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 -170 0 0 {name=l107 sig_type=std_logic lab=kn3}
C {lab_pin.sym} 2020 -200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=ML3_8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l109 sig_type=std_logic lab=kn3}
C {lab_pin.sym} 1980 0 0 0 {name=l110 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 2020 30 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=ML3_9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -600 0 0 {name=l114 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 2320 -570 0 0 {name=l115 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2320 -600 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=ML3_10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 0 {name=l117 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2280 -400 0 0 {name=l118 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 2320 -370 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {Retiming latch, ck} 1400 250 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=ML4_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l121 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1380 600 0 0 {name=l122 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 630 0 0 {name=l123 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1420 600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=ML4_2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l125 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1380 400 0 0 {name=l126 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1420 430 0 0 {name=l127 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1420 400 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=ML4_3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 400 0 0 {name=l130 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1720 430 0 0 {name=l131 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 1720 400 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=ML4_4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l133 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 1680 600 0 0 {name=l134 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1720 630 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=ML4_5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l138 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 2020 430 0 0 {name=l139 sig_type=std_logic lab=kp4}
C {lab_pin.sym} 2020 400 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=ML4_6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l141 sig_type=std_logic lab=kp4}
C {lab_pin.sym} 1980 600 0 0 {name=l142 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 630 0 0 {name=l143 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2020 600 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=ML4_7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l145 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1980 800 0 0 {name=l146 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 830 0 0 {name=l147 sig_type=std_logic lab=kn4}
C {lab_pin.sym} 2020 800 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=ML4_8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l149 sig_type=std_logic lab=kn4}
C {lab_pin.sym} 1980 1000 0 0 {name=l150 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 2020 1030 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=ML4_9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l154 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 2320 430 0 0 {name=l155 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2320 400 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=ML4_10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l157 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2280 600 0 0 {name=l158 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 2320 630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l160 sig_type=std_logic lab=vss}
T {Error} 2800 -750 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=ME_1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l162 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2820 -570 0 0 {name=l163 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 2820 -600 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {static XOR on true and complement inputs, equal delay for both edges} 2850 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -600 0 0 {name=ME_2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -630 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -600 0 0 {name=l166 sig_type=std_logic lab=q2}
C {lab_pin.sym} 3120 -570 0 0 {name=l167 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 3120 -600 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=ME_3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l169 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 2780 -400 0 0 {name=l170 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 2820 -370 0 0 {name=l171 sig_type=std_logic lab=err}
C {lab_pin.sym} 2820 -400 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=ME_4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -430 0 0 {name=l173 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 3080 -400 0 0 {name=l174 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 3120 -370 0 0 {name=l175 sig_type=std_logic lab=err}
C {lab_pin.sym} 3120 -400 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=ME_5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l177 sig_type=std_logic lab=err}
C {lab_pin.sym} 2780 -200 0 0 {name=l178 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2820 -170 0 0 {name=l179 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2820 -200 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=ME_6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l181 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2780 0 0 0 {name=l182 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2820 30 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=ME_7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 0 {name=l185 sig_type=std_logic lab=err}
C {lab_pin.sym} 3080 -200 0 0 {name=l186 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 3120 -170 0 0 {name=l187 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3120 -200 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=ME_8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l189 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3080 0 0 0 {name=l190 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 3120 30 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 0 0 0 {name=l192 sig_type=std_logic lab=vss}
T {Reference} 2800 250 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MR_1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l194 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2820 430 0 0 {name=l195 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2820 400 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 400 0 0 {name=MR_2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 400 0 0 {name=l198 sig_type=std_logic lab=q4}
C {lab_pin.sym} 3120 430 0 0 {name=l199 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 3120 400 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MR_3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l201 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2780 600 0 0 {name=l202 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 2820 630 0 0 {name=l203 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2820 600 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 600 0 0 {name=MR_4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l205 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 3080 600 0 0 {name=l206 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 3120 630 0 0 {name=l207 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3120 600 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MR_5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l209 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2780 800 0 0 {name=l210 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2820 830 0 0 {name=l211 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2820 800 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MR_6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l213 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2780 1000 0 0 {name=l214 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2820 1030 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 0 0 {name=MR_7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l217 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3080 800 0 0 {name=l218 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3120 830 0 0 {name=l219 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 3120 800 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1000 0 0 {name=MR_8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 970 0 0 {name=l221 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 3080 1000 0 0 {name=l222 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 3120 1030 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1000 0 0 {name=l224 sig_type=std_logic lab=vss}
