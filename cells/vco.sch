v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -600 40 0 0 {name=p2 lab=band2}
C {ipin.sym} -600 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -600 120 0 0 {name=p4 lab=band0}
C {ipin.sym} -600 160 0 0 {name=p5 lab=rate}
C {opin.sym} -600 200 0 0 {name=p6 lab=ip}
C {opin.sym} -600 240 0 0 {name=p7 lab=in}
C {opin.sym} -600 280 0 0 {name=p8 lab=qp}
C {opin.sym} -600 320 0 0 {name=p9 lab=qn}
C {ipin.sym} -600 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -600 400 0 0 {name=p11 lab=vbg}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vss}
T {Ring oscillator} -600 -200 0 0 0.5 0.5 {}
T {regulator} -300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR1 W=2 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {3 units of 50 uA from vbn} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MR2 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wide pair near weak inversion for gm} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MR3 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=rside}
C {lab_pin.sym} 500 30 0 0 {name=l10 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {feedback side} 420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MR4 W=8 L=0.5 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l13 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 740 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {6 units, the pass carries 20 times this current} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MR5 W=8 L=0.5 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=rside}
C {lab_pin.sym} 980 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l19 sig_type=std_logic lab=rside}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {equal load on the feedback side} 900 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MR6 W=8 L=0.5 nf=1 mult=120 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=rpass}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=rgate}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {120 units at low current density for about 0.1 V of drain-source voltage} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MR7 W=8 L=0.5 nf=1 mult=120 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l25 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1460 -30 0 0 {name=l26 sig_type=std_logic lab=rpass}
C {lab_pin.sym} 1420 0 0 0 {name=l27 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {cascode, to hold the pass drain when vdd steps} 1380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MR8 W=8 L=0.5 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l29 sig_type=std_logic lab=rcasd}
C {lab_pin.sym} 1700 -30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l31 sig_type=std_logic lab=rcasd}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {cascode bias at the cascode's own current density} 1620 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=RR3 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -30 0 0 {name=l34 sig_type=std_logic lab=rcasd}
C {lab_pin.sym} 1920 30 0 0 {name=l35 sig_type=std_logic lab=rcas}
T {about 0.1 V, the pass drain-source voltage} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MR9 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l36 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 2180 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 0 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2180 0 0 0 {name=l39 sig_type=std_logic lab=vss}
T {one 50 uA unit} 2100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RR1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 -30 0 0 {name=l41 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2400 30 0 0 {name=l42 sig_type=std_logic lab=vfb}
T {1:6 in equal units, vreg is 7/6 of vbg plus the pair's offset} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 0 0 0 {name=RR2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2620 0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 -30 0 0 {name=l44 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2640 30 0 0 {name=l45 sig_type=std_logic lab=vss}
T {divider bottom} 2580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CR1 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l46 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 0 230 0 0 {name=l47 sig_type=std_logic lab=vss}
T {36 pF, dominant pole of the loop and charge for the first nanoseconds of a supply step} -60 245 0 0 0.2 0.2 {}
T {control current} -300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RN W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=vnat}
T {3 kohm and CN delay a supply step at the native's drain by about 10 ns} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l51 sig_type=std_logic lab=vnat}
C {lab_pin.sym} 240 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {3.6 pF} 180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 600 0 0 {name=M1 W=16 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l53 sig_type=std_logic lab=vnat}
C {lab_pin.sym} 500 630 0 0 {name=l54 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 460 600 0 0 {name=l55 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {native follower on vctrl, L=0.9 is the longest the kit allows and keeps drain-induced shift small} 420 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 600 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 570 0 0 {name=l58 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 720 630 0 0 {name=l59 sig_type=std_logic lab=vi}
T {12 um sets Kvco} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 600 0 0 {name=M2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l60 sig_type=std_logic lab=vi}
C {lab_pin.sym} 980 630 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 600 0 0 {name=l62 sig_type=std_logic lab=vi}
C {lab_pin.sym} 980 600 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wide lvt diode in weak inversion keeps the knee below 0.35 V} 900 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M3 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l64 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1220 630 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l66 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1220 600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l68 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1460 630 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {one 50 uA unit keeps the ring running at vctrl 0 V} 1380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 600 0 0 {name=M5 W=1 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l72 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1700 570 0 0 {name=l73 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1660 600 0 0 {name=l74 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1700 600 0 0 {name=l75 sig_type=std_logic lab=vreg}
T {lvt mirror leaves headroom under vreg} 1620 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 600 0 0 {name=M6 W=1 L=0.5 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 630 0 0 {name=l76 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1940 570 0 0 {name=l77 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1900 600 0 0 {name=l78 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1940 600 0 0 {name=l79 sig_type=std_logic lab=vreg}
T {6 of 8 units when rate is 1, so the ring runs at about 0.83 of its rate-0 frequency} 1860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 600 0 0 {name=M6S W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 630 0 0 {name=l80 sig_type=std_logic lab=rsw}
C {lab_pin.sym} 2180 570 0 0 {name=l81 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2140 600 0 0 {name=l82 sig_type=std_logic lab=rate}
C {lab_pin.sym} 2180 600 0 0 {name=l83 sig_type=std_logic lab=vreg}
T {rate switch, off when rate is 1} 2100 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=M6R W=1 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l84 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2420 570 0 0 {name=l85 sig_type=std_logic lab=rsw}
C {lab_pin.sym} 2380 600 0 0 {name=l86 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2420 600 0 0 {name=l87 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 2640 600 0 0 {name=M7 W=1 L=1 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 570 0 0 {name=l88 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2660 630 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l90 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2660 600 0 0 {name=l91 sig_type=std_logic lab=vss}
T {15 units place 625 MHz inside the bands at the slow and fast corners} 2580 645 0 0 0.2 0.2 {}
T {band legs} -300 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M8 W=1 L=1 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l92 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1030 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 1000 0 0 {name=l95 sig_type=std_logic lab=vss}
T {base leg, 50 units} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1000 0 0 {name=MB0S W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l96 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 260 1030 0 0 {name=l97 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 220 1000 0 0 {name=l98 sig_type=std_logic lab=band0}
C {lab_pin.sym} 260 1000 0 0 {name=l99 sig_type=std_logic lab=vss}
T {switch drop under 20 mV} 180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MB0 W=1 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l100 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 500 1030 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1000 0 0 {name=l102 sig_type=std_logic lab=nref}
C {lab_pin.sym} 500 1000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {8 units, one band step} 420 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MB1S W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l104 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 740 1030 0 0 {name=l105 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 700 1000 0 0 {name=l106 sig_type=std_logic lab=band1}
C {lab_pin.sym} 740 1000 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MB1 W=1 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l108 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 980 1030 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1000 0 0 {name=l110 sig_type=std_logic lab=nref}
C {lab_pin.sym} 980 1000 0 0 {name=l111 sig_type=std_logic lab=vss}
T {16 units, two band steps} 900 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M13 W=5.4 L=0.5 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l112 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1220 970 0 0 {name=l113 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1220 1000 0 0 {name=l115 sig_type=std_logic lab=vreg}
T {5 units of the starve width, so starve and diode share one threshold} 1140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=M13S W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l116 sig_type=std_logic lab=bsw}
C {lab_pin.sym} 1460 970 0 0 {name=l117 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1420 1000 0 0 {name=l118 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1460 1000 0 0 {name=l119 sig_type=std_logic lab=vreg}
T {band2 switch, on when band2 is 0. At 2 um it lost half of the band2 step} 1380 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1000 0 0 {name=M13B W=5.4 L=0.5 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l120 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1700 970 0 0 {name=l121 sig_type=std_logic lab=bsw}
C {lab_pin.sym} 1660 1000 0 0 {name=l122 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1700 1000 0 0 {name=l123 sig_type=std_logic lab=vreg}
T {5 more units when band2 is 0 move the ring down by four band steps} 1620 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1000 0 0 {name=M14 W=5.4 L=0.5 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1030 0 0 {name=l124 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1940 970 0 0 {name=l125 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1900 1000 0 0 {name=l126 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1940 1000 0 0 {name=l127 sig_type=std_logic lab=vreg}
T {same units as M13} 1860 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=M15 W=2 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 970 0 0 {name=l128 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2180 1030 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 1000 0 0 {name=l130 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2180 1000 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 1030 0 0 {name=l133 sig_type=std_logic lab=vss}
T {0.8 pF, buffer tails switch at 1.25 GHz} 2340 1045 0 0 0.2 0.2 {}
T {stage 0} -300 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MS0n1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l134 sig_type=std_logic lab=us0n}
C {lab_pin.sym} 20 1370 0 0 {name=l135 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 1400 0 0 {name=l136 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1400 0 0 {name=l137 sig_type=std_logic lab=vreg}
T {lvt starve, twice the first lane's width lowers the overdrive, so the ring stays current-limited at 1.5 V} -60 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=MS0n2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1430 0 0 {name=l138 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 260 1370 0 0 {name=l139 sig_type=std_logic lab=us0n}
C {lab_pin.sym} 220 1400 0 0 {name=l140 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 260 1400 0 0 {name=l141 sig_type=std_logic lab=vreg}
T {4 um, so the switch does not limit the starve current at 1.5 V} 180 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1400 0 0 {name=MS0n3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l142 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 500 1430 0 0 {name=l143 sig_type=std_logic lab=ds0n}
C {lab_pin.sym} 460 1400 0 0 {name=l144 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 500 1400 0 0 {name=l145 sig_type=std_logic lab=vss}
T {lvt switch stays strong at 1.5 V} 420 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MS0n4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l146 sig_type=std_logic lab=ds0n}
C {lab_pin.sym} 740 1430 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1400 0 0 {name=l148 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 1400 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1400 0 0 {name=MS0n5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1430 0 0 {name=l150 sig_type=std_logic lab=lus0n}
C {lab_pin.sym} 980 1370 0 0 {name=l151 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 940 1400 0 0 {name=l152 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 980 1400 0 0 {name=l153 sig_type=std_logic lab=vreg}
T {half-strength latch holds the two sides complementary} 900 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MS0n6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l154 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1220 1370 0 0 {name=l155 sig_type=std_logic lab=lus0n}
C {lab_pin.sym} 1180 1400 0 0 {name=l156 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1220 1400 0 0 {name=l157 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1400 0 0 {name=MS0n7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l158 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1460 1430 0 0 {name=l159 sig_type=std_logic lab=lds0n}
C {lab_pin.sym} 1420 1400 0 0 {name=l160 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1460 1400 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MS0n8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l162 sig_type=std_logic lab=lds0n}
C {lab_pin.sym} 1700 1430 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1400 0 0 {name=l164 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1700 1400 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1400 0 0 {name=MS0p1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1430 0 0 {name=l166 sig_type=std_logic lab=us0p}
C {lab_pin.sym} 1940 1370 0 0 {name=l167 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1900 1400 0 0 {name=l168 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1940 1400 0 0 {name=l169 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1400 0 0 {name=MS0p2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1430 0 0 {name=l170 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 2180 1370 0 0 {name=l171 sig_type=std_logic lab=us0p}
C {lab_pin.sym} 2140 1400 0 0 {name=l172 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 2180 1400 0 0 {name=l173 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1400 0 0 {name=MS0p3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l174 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 2420 1430 0 0 {name=l175 sig_type=std_logic lab=ds0p}
C {lab_pin.sym} 2380 1400 0 0 {name=l176 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 2420 1400 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1400 0 0 {name=MS0p4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1370 0 0 {name=l178 sig_type=std_logic lab=ds0p}
C {lab_pin.sym} 2660 1430 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1400 0 0 {name=l180 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2660 1400 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MS0p5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l182 sig_type=std_logic lab=lus0p}
C {lab_pin.sym} 20 1570 0 0 {name=l183 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 1600 0 0 {name=l184 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1600 0 0 {name=l185 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 1600 0 0 {name=MS0p6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1630 0 0 {name=l186 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 260 1570 0 0 {name=l187 sig_type=std_logic lab=lus0p}
C {lab_pin.sym} 220 1600 0 0 {name=l188 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 260 1600 0 0 {name=l189 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1600 0 0 {name=MS0p7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l190 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 500 1630 0 0 {name=l191 sig_type=std_logic lab=lds0p}
C {lab_pin.sym} 460 1600 0 0 {name=l192 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 500 1600 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MS0p8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l194 sig_type=std_logic lab=lds0p}
C {lab_pin.sym} 740 1630 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1600 0 0 {name=l196 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 1600 0 0 {name=l197 sig_type=std_logic lab=vss}
T {stage 1} -300 1980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MS1n1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l198 sig_type=std_logic lab=us1n}
C {lab_pin.sym} 20 1970 0 0 {name=l199 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 2000 0 0 {name=l200 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 2000 0 0 {name=l201 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 2000 0 0 {name=MS1n2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2030 0 0 {name=l202 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 260 1970 0 0 {name=l203 sig_type=std_logic lab=us1n}
C {lab_pin.sym} 220 2000 0 0 {name=l204 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 260 2000 0 0 {name=l205 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2000 0 0 {name=MS1n3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l206 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 500 2030 0 0 {name=l207 sig_type=std_logic lab=ds1n}
C {lab_pin.sym} 460 2000 0 0 {name=l208 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 500 2000 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=MS1n4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l210 sig_type=std_logic lab=ds1n}
C {lab_pin.sym} 740 2030 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2000 0 0 {name=l212 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 2000 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2000 0 0 {name=MS1n5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2030 0 0 {name=l214 sig_type=std_logic lab=lus1n}
C {lab_pin.sym} 980 1970 0 0 {name=l215 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 940 2000 0 0 {name=l216 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 980 2000 0 0 {name=l217 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MS1n6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 0 {name=l218 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1220 1970 0 0 {name=l219 sig_type=std_logic lab=lus1n}
C {lab_pin.sym} 1180 2000 0 0 {name=l220 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1220 2000 0 0 {name=l221 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2000 0 0 {name=MS1n7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 0 {name=l222 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1460 2030 0 0 {name=l223 sig_type=std_logic lab=lds1n}
C {lab_pin.sym} 1420 2000 0 0 {name=l224 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1460 2000 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2000 0 0 {name=MS1n8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l226 sig_type=std_logic lab=lds1n}
C {lab_pin.sym} 1700 2030 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2000 0 0 {name=l228 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1700 2000 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2000 0 0 {name=MS1p1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2030 0 0 {name=l230 sig_type=std_logic lab=us1p}
C {lab_pin.sym} 1940 1970 0 0 {name=l231 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1900 2000 0 0 {name=l232 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1940 2000 0 0 {name=l233 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2000 0 0 {name=MS1p2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2030 0 0 {name=l234 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2180 1970 0 0 {name=l235 sig_type=std_logic lab=us1p}
C {lab_pin.sym} 2140 2000 0 0 {name=l236 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 2180 2000 0 0 {name=l237 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2000 0 0 {name=MS1p3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l238 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2420 2030 0 0 {name=l239 sig_type=std_logic lab=ds1p}
C {lab_pin.sym} 2380 2000 0 0 {name=l240 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 2420 2000 0 0 {name=l241 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2000 0 0 {name=MS1p4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1970 0 0 {name=l242 sig_type=std_logic lab=ds1p}
C {lab_pin.sym} 2660 2030 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2000 0 0 {name=l244 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2660 2000 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MS1p5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l246 sig_type=std_logic lab=lus1p}
C {lab_pin.sym} 20 2170 0 0 {name=l247 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 2200 0 0 {name=l248 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 2200 0 0 {name=l249 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 2200 0 0 {name=MS1p6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2230 0 0 {name=l250 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 260 2170 0 0 {name=l251 sig_type=std_logic lab=lus1p}
C {lab_pin.sym} 220 2200 0 0 {name=l252 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 260 2200 0 0 {name=l253 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2200 0 0 {name=MS1p7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2170 0 0 {name=l254 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 500 2230 0 0 {name=l255 sig_type=std_logic lab=lds1p}
C {lab_pin.sym} 460 2200 0 0 {name=l256 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 500 2200 0 0 {name=l257 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MS1p8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 0 {name=l258 sig_type=std_logic lab=lds1p}
C {lab_pin.sym} 740 2230 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2200 0 0 {name=l260 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 2200 0 0 {name=l261 sig_type=std_logic lab=vss}
T {stage 2} -300 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MS2n1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l262 sig_type=std_logic lab=us2n}
C {lab_pin.sym} 20 2570 0 0 {name=l263 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 2600 0 0 {name=l264 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 2600 0 0 {name=l265 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 2600 0 0 {name=MS2n2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2630 0 0 {name=l266 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 260 2570 0 0 {name=l267 sig_type=std_logic lab=us2n}
C {lab_pin.sym} 220 2600 0 0 {name=l268 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 260 2600 0 0 {name=l269 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2600 0 0 {name=MS2n3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l270 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 500 2630 0 0 {name=l271 sig_type=std_logic lab=ds2n}
C {lab_pin.sym} 460 2600 0 0 {name=l272 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 500 2600 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=MS2n4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l274 sig_type=std_logic lab=ds2n}
C {lab_pin.sym} 740 2630 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2600 0 0 {name=l276 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 2600 0 0 {name=l277 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2600 0 0 {name=MS2n5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2630 0 0 {name=l278 sig_type=std_logic lab=lus2n}
C {lab_pin.sym} 980 2570 0 0 {name=l279 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 940 2600 0 0 {name=l280 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 980 2600 0 0 {name=l281 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=MS2n6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 0 {name=l282 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1220 2570 0 0 {name=l283 sig_type=std_logic lab=lus2n}
C {lab_pin.sym} 1180 2600 0 0 {name=l284 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1220 2600 0 0 {name=l285 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2600 0 0 {name=MS2n7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 0 {name=l286 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1460 2630 0 0 {name=l287 sig_type=std_logic lab=lds2n}
C {lab_pin.sym} 1420 2600 0 0 {name=l288 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1460 2600 0 0 {name=l289 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2600 0 0 {name=MS2n8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l290 sig_type=std_logic lab=lds2n}
C {lab_pin.sym} 1700 2630 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2600 0 0 {name=l292 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1700 2600 0 0 {name=l293 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2600 0 0 {name=MS2p1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 0 {name=l294 sig_type=std_logic lab=us2p}
C {lab_pin.sym} 1940 2570 0 0 {name=l295 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1900 2600 0 0 {name=l296 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1940 2600 0 0 {name=l297 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2600 0 0 {name=MS2p2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2630 0 0 {name=l298 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2180 2570 0 0 {name=l299 sig_type=std_logic lab=us2p}
C {lab_pin.sym} 2140 2600 0 0 {name=l300 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2180 2600 0 0 {name=l301 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2600 0 0 {name=MS2p3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 0 {name=l302 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2420 2630 0 0 {name=l303 sig_type=std_logic lab=ds2p}
C {lab_pin.sym} 2380 2600 0 0 {name=l304 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2420 2600 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2600 0 0 {name=MS2p4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 2570 0 0 {name=l306 sig_type=std_logic lab=ds2p}
C {lab_pin.sym} 2660 2630 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2600 0 0 {name=l308 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2660 2600 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=MS2p5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l310 sig_type=std_logic lab=lus2p}
C {lab_pin.sym} 20 2770 0 0 {name=l311 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 2800 0 0 {name=l312 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 2800 0 0 {name=l313 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 2800 0 0 {name=MS2p6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2830 0 0 {name=l314 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 260 2770 0 0 {name=l315 sig_type=std_logic lab=lus2p}
C {lab_pin.sym} 220 2800 0 0 {name=l316 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 260 2800 0 0 {name=l317 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2800 0 0 {name=MS2p7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2770 0 0 {name=l318 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 500 2830 0 0 {name=l319 sig_type=std_logic lab=lds2p}
C {lab_pin.sym} 460 2800 0 0 {name=l320 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 500 2800 0 0 {name=l321 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2800 0 0 {name=MS2p8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2770 0 0 {name=l322 sig_type=std_logic lab=lds2p}
C {lab_pin.sym} 740 2830 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2800 0 0 {name=l324 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 2800 0 0 {name=l325 sig_type=std_logic lab=vss}
T {stage 3} -300 3180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MS3n1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l326 sig_type=std_logic lab=us3n}
C {lab_pin.sym} 20 3170 0 0 {name=l327 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 3200 0 0 {name=l328 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 3200 0 0 {name=l329 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 3200 0 0 {name=MS3n2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 3230 0 0 {name=l330 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 260 3170 0 0 {name=l331 sig_type=std_logic lab=us3n}
C {lab_pin.sym} 220 3200 0 0 {name=l332 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 260 3200 0 0 {name=l333 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 3200 0 0 {name=MS3n3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3170 0 0 {name=l334 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 500 3230 0 0 {name=l335 sig_type=std_logic lab=ds3n}
C {lab_pin.sym} 460 3200 0 0 {name=l336 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 500 3200 0 0 {name=l337 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3200 0 0 {name=MS3n4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3170 0 0 {name=l338 sig_type=std_logic lab=ds3n}
C {lab_pin.sym} 740 3230 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 3200 0 0 {name=l340 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 3200 0 0 {name=l341 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 3200 0 0 {name=MS3n5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 3230 0 0 {name=l342 sig_type=std_logic lab=lus3n}
C {lab_pin.sym} 980 3170 0 0 {name=l343 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 940 3200 0 0 {name=l344 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 980 3200 0 0 {name=l345 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MS3n6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3230 0 0 {name=l346 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1220 3170 0 0 {name=l347 sig_type=std_logic lab=lus3n}
C {lab_pin.sym} 1180 3200 0 0 {name=l348 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1220 3200 0 0 {name=l349 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 3200 0 0 {name=MS3n7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 3170 0 0 {name=l350 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1460 3230 0 0 {name=l351 sig_type=std_logic lab=lds3n}
C {lab_pin.sym} 1420 3200 0 0 {name=l352 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1460 3200 0 0 {name=l353 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3200 0 0 {name=MS3n8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 0 {name=l354 sig_type=std_logic lab=lds3n}
C {lab_pin.sym} 1700 3230 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 3200 0 0 {name=l356 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1700 3200 0 0 {name=l357 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 3200 0 0 {name=MS3p1 W=5.4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 3230 0 0 {name=l358 sig_type=std_logic lab=us3p}
C {lab_pin.sym} 1940 3170 0 0 {name=l359 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1900 3200 0 0 {name=l360 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1940 3200 0 0 {name=l361 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2160 3200 0 0 {name=MS3p2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3230 0 0 {name=l362 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 2180 3170 0 0 {name=l363 sig_type=std_logic lab=us3p}
C {lab_pin.sym} 2140 3200 0 0 {name=l364 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2180 3200 0 0 {name=l365 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 3200 0 0 {name=MS3p3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 0 {name=l366 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 2420 3230 0 0 {name=l367 sig_type=std_logic lab=ds3p}
C {lab_pin.sym} 2380 3200 0 0 {name=l368 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2420 3200 0 0 {name=l369 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 3200 0 0 {name=MS3p4 W=2.7 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 3170 0 0 {name=l370 sig_type=std_logic lab=ds3p}
C {lab_pin.sym} 2660 3230 0 0 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3200 0 0 {name=l372 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2660 3200 0 0 {name=l373 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3400 0 0 {name=MS3p5 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3430 0 0 {name=l374 sig_type=std_logic lab=lus3p}
C {lab_pin.sym} 20 3370 0 0 {name=l375 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 3400 0 0 {name=l376 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 3400 0 0 {name=l377 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 240 3400 0 0 {name=MS3p6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 3430 0 0 {name=l378 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 260 3370 0 0 {name=l379 sig_type=std_logic lab=lus3p}
C {lab_pin.sym} 220 3400 0 0 {name=l380 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 260 3400 0 0 {name=l381 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 3400 0 0 {name=MS3p7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3370 0 0 {name=l382 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 500 3430 0 0 {name=l383 sig_type=std_logic lab=lds3p}
C {lab_pin.sym} 460 3400 0 0 {name=l384 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 500 3400 0 0 {name=l385 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3400 0 0 {name=MS3p8 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3370 0 0 {name=l386 sig_type=std_logic lab=lds3p}
C {lab_pin.sym} 740 3430 0 0 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 3400 0 0 {name=l388 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 3400 0 0 {name=l389 sig_type=std_logic lab=vss}
T {start-up} -300 3780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MU1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l390 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 20 3830 0 0 {name=l391 sig_type=std_logic lab=su1}
C {lab_pin.sym} -20 3800 0 0 {name=l392 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 20 3800 0 0 {name=l393 sig_type=std_logic lab=vss}
T {pulls s0n down only while both sides are high. 1 by 0.5 um lifts s0n off the latched state at ss, 95 C and stays small at the crossing} -60 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 3800 0 0 {name=MU2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 3770 0 0 {name=l394 sig_type=std_logic lab=su1}
C {lab_pin.sym} 260 3830 0 0 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3800 0 0 {name=l396 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 260 3800 0 0 {name=l397 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3800 0 0 {name=MU3 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3830 0 0 {name=l398 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 500 3770 0 0 {name=l399 sig_type=std_logic lab=su2}
C {lab_pin.sym} 460 3800 0 0 {name=l400 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 500 3800 0 0 {name=l401 sig_type=std_logic lab=vreg}
T {pulls s0n up only while both sides are low. At 0.42 by 1 um it could not move s0n against the stage at ss, 95 C} 420 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3800 0 0 {name=MU4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3830 0 0 {name=l402 sig_type=std_logic lab=su2}
C {lab_pin.sym} 740 3770 0 0 {name=l403 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 700 3800 0 0 {name=l404 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 740 3800 0 0 {name=l405 sig_type=std_logic lab=vreg}
T {I buffer} -300 4180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=MXI1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l406 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 4230 0 0 {name=l407 sig_type=std_logic lab=tip}
C {lab_pin.sym} -20 4200 0 0 {name=l408 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 20 4200 0 0 {name=l409 sig_type=std_logic lab=vss}
T {ring levels switch the pair fully} -60 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 4200 0 0 {name=MXI2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 4170 0 0 {name=l410 sig_type=std_logic lab=ip}
C {lab_pin.sym} 260 4230 0 0 {name=l411 sig_type=std_logic lab=tip}
C {lab_pin.sym} 220 4200 0 0 {name=l412 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 260 4200 0 0 {name=l413 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 4200 0 0 {name=MXI3 W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 4170 0 0 {name=l414 sig_type=std_logic lab=tip}
C {lab_pin.sym} 500 4230 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 4200 0 0 {name=l416 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 4200 0 0 {name=l417 sig_type=std_logic lab=vss}
T {8 units, 400 uA} 420 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 4200 0 0 {name=RXI1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 4200 0 0 {name=l418 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 4170 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 4230 0 0 {name=l420 sig_type=std_logic lab=ip}
T {1 kohm with heads, 0.4 V a side} 660 4245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 4200 0 0 {name=RXI2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 4200 0 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 4170 0 0 {name=l422 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 4230 0 0 {name=l423 sig_type=std_logic lab=in}
T {Q buffer} -300 4580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=MXQ1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 0 {name=l424 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 4630 0 0 {name=l425 sig_type=std_logic lab=tqp}
C {lab_pin.sym} -20 4600 0 0 {name=l426 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 20 4600 0 0 {name=l427 sig_type=std_logic lab=vss}
T {ring levels switch the pair fully} -60 4645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 4600 0 0 {name=MXQ2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 4570 0 0 {name=l428 sig_type=std_logic lab=qp}
C {lab_pin.sym} 260 4630 0 0 {name=l429 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 220 4600 0 0 {name=l430 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 260 4600 0 0 {name=l431 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 4600 0 0 {name=MXQ3 W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 4570 0 0 {name=l432 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 500 4630 0 0 {name=l433 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 4600 0 0 {name=l434 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 4600 0 0 {name=l435 sig_type=std_logic lab=vss}
T {8 units, 400 uA} 420 4645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 4600 0 0 {name=RXQ1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 4600 0 0 {name=l436 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 4570 0 0 {name=l437 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 4630 0 0 {name=l438 sig_type=std_logic lab=qp}
T {1 kohm with heads, 0.4 V a side} 660 4645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 4600 0 0 {name=RXQ2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 4600 0 0 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 4570 0 0 {name=l440 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 4630 0 0 {name=l441 sig_type=std_logic lab=qn}
T {ring nodes} -300 4980 0 0 0.3 0.3 {}
C {capa.sym} 0 5000 0 0 {name=CW0 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 4970 0 0 {name=l442 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 0 5030 0 0 {name=l443 sig_type=std_logic lab=vss}
T {estimated wire load, 20 um of met1 on every ring node (0.17 fF/um)} -60 5045 0 0 0.2 0.2 {}
C {capa.sym} 240 5000 0 0 {name=CW1 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 4970 0 0 {name=l444 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 240 5030 0 0 {name=l445 sig_type=std_logic lab=vss}
C {capa.sym} 480 5000 0 0 {name=CW2 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 4970 0 0 {name=l446 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 480 5030 0 0 {name=l447 sig_type=std_logic lab=vss}
C {capa.sym} 720 5000 0 0 {name=CW3 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 4970 0 0 {name=l448 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 720 5030 0 0 {name=l449 sig_type=std_logic lab=vss}
C {capa.sym} 960 5000 0 0 {name=CW4 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 4970 0 0 {name=l450 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 960 5030 0 0 {name=l451 sig_type=std_logic lab=vss}
C {capa.sym} 1200 5000 0 0 {name=CW5 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 4970 0 0 {name=l452 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1200 5030 0 0 {name=l453 sig_type=std_logic lab=vss}
C {capa.sym} 1440 5000 0 0 {name=CW6 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 4970 0 0 {name=l454 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1440 5030 0 0 {name=l455 sig_type=std_logic lab=vss}
C {capa.sym} 1680 5000 0 0 {name=CW7 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 4970 0 0 {name=l456 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1680 5030 0 0 {name=l457 sig_type=std_logic lab=vss}
