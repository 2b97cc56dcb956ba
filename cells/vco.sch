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
T {control current} -300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 W=16 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {native follower keeps vctrl on a gate and stays linear from 0 V} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vi}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {39 um (about 40 kohm) sets Kvco near 160 MHz/V} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 sig_type=std_logic lab=vi}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=vi}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {wide lvt diode in weak inversion keeps the knee below 0.35 V} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=pref}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=vi}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 W=1.45 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=pref}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {0.72 of a 50 uA unit, which with the threshold current keeps the ring running at vctrl 0 V} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 W=4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l20 sig_type=std_logic lab=pref}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {sum of fixed and control currents} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l24 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M7 W=1 L=1 nf=1 mult=118 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l28 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1420 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {118 units, twice the first count so that every band leg is a whole number of units} 1340 45 0 0 0.2 0.2 {}
T {band legs, starve bias} -300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M8 W=1 L=1 nf=1 mult=104 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l32 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {104 units, band 0 at 0.88 of the reference} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l36 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 180 200 0 0 {name=l37 sig_type=std_logic lab=band0}
C {lab_pin.sym} 220 230 0 0 {name=l38 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 220 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {switch drop under 20 mV} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M10 W=1 L=1 nf=1 mult=13 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l40 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 380 200 0 0 {name=l41 sig_type=std_logic lab=nref}
C {lab_pin.sym} 420 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {13 units, one band step (12.5 % above band 0)} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l44 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 580 200 0 0 {name=l45 sig_type=std_logic lab=band1}
C {lab_pin.sym} 620 230 0 0 {name=l46 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 620 200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M12 W=1 L=1 nf=1 mult=26 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l48 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 780 200 0 0 {name=l49 sig_type=std_logic lab=nref}
C {lab_pin.sym} 820 230 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l51 sig_type=std_logic lab=vss}
T {26 units, two band steps} 740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M13 W=4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l52 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 980 200 0 0 {name=l53 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1020 170 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {the PMOS starve is 1.35 times this unit} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M14 W=4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l56 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1220 170 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M15 W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l60 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1380 200 0 0 {name=l61 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 230 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {the NMOS starve is 1.35 times this unit} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1600 230 0 0 {name=l65 sig_type=std_logic lab=vss}
T {0.8 pF, buffer tails switch at 1.25 GHz} 1540 245 0 0 0.2 0.2 {}
T {stage 0} -300 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M16 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l66 sig_type=std_logic lab=us0n}
C {lab_pin.sym} -20 400 0 0 {name=l67 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 370 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {starve current sets the 200 ps stage delay. Starves of 5.4 and 2.7 um (1.35 times the bias unit) carry the ring's wire loads at the same frequency.} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l70 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 180 400 0 0 {name=l71 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 220 370 0 0 {name=l72 sig_type=std_logic lab=us0n}
C {lab_pin.sym} 220 400 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l74 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 380 400 0 0 {name=l75 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 420 430 0 0 {name=l76 sig_type=std_logic lab=ds0n}
C {lab_pin.sym} 420 400 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M19 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l78 sig_type=std_logic lab=ds0n}
C {lab_pin.sym} 580 400 0 0 {name=l79 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 430 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M20 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l82 sig_type=std_logic lab=lus0n}
C {lab_pin.sym} 780 400 0 0 {name=l83 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 370 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l86 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 980 400 0 0 {name=l87 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1020 370 0 0 {name=l88 sig_type=std_logic lab=lus0n}
C {lab_pin.sym} 1020 400 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {half-strength latch holds the two sides complementary} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l90 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1180 400 0 0 {name=l91 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1220 430 0 0 {name=l92 sig_type=std_logic lab=lds0n}
C {lab_pin.sym} 1220 400 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M23 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l94 sig_type=std_logic lab=lds0n}
C {lab_pin.sym} 1380 400 0 0 {name=l95 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 430 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M24 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l98 sig_type=std_logic lab=us0p}
C {lab_pin.sym} 1580 400 0 0 {name=l99 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1620 370 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l102 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1780 400 0 0 {name=l103 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1820 370 0 0 {name=l104 sig_type=std_logic lab=us0p}
C {lab_pin.sym} 1820 400 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l106 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 1980 400 0 0 {name=l107 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 2020 430 0 0 {name=l108 sig_type=std_logic lab=ds0p}
C {lab_pin.sym} 2020 400 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M27 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l110 sig_type=std_logic lab=ds0p}
C {lab_pin.sym} 2180 400 0 0 {name=l111 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2220 430 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M28 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l114 sig_type=std_logic lab=lus0p}
C {lab_pin.sym} 2380 400 0 0 {name=l115 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2420 370 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l118 sig_type=std_logic lab=s0p}
C {lab_pin.sym} -20 600 0 0 {name=l119 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 20 570 0 0 {name=l120 sig_type=std_logic lab=lus0p}
C {lab_pin.sym} 20 600 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l122 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 180 600 0 0 {name=l123 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 220 630 0 0 {name=l124 sig_type=std_logic lab=lds0p}
C {lab_pin.sym} 220 600 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M31 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l126 sig_type=std_logic lab=lds0p}
C {lab_pin.sym} 380 600 0 0 {name=l127 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 630 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l129 sig_type=std_logic lab=vss}
T {stage 1} -300 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M32 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l130 sig_type=std_logic lab=us1n}
C {lab_pin.sym} -20 800 0 0 {name=l131 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 770 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l134 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 180 800 0 0 {name=l135 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 220 770 0 0 {name=l136 sig_type=std_logic lab=us1n}
C {lab_pin.sym} 220 800 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l138 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 380 800 0 0 {name=l139 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 420 830 0 0 {name=l140 sig_type=std_logic lab=ds1n}
C {lab_pin.sym} 420 800 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M35 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l142 sig_type=std_logic lab=ds1n}
C {lab_pin.sym} 580 800 0 0 {name=l143 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 830 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M36 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l146 sig_type=std_logic lab=lus1n}
C {lab_pin.sym} 780 800 0 0 {name=l147 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 770 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l150 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 980 800 0 0 {name=l151 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1020 770 0 0 {name=l152 sig_type=std_logic lab=lus1n}
C {lab_pin.sym} 1020 800 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l154 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1180 800 0 0 {name=l155 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1220 830 0 0 {name=l156 sig_type=std_logic lab=lds1n}
C {lab_pin.sym} 1220 800 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M39 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l158 sig_type=std_logic lab=lds1n}
C {lab_pin.sym} 1380 800 0 0 {name=l159 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 830 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M40 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l162 sig_type=std_logic lab=us1p}
C {lab_pin.sym} 1580 800 0 0 {name=l163 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1620 770 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M41 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l166 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1780 800 0 0 {name=l167 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1820 770 0 0 {name=l168 sig_type=std_logic lab=us1p}
C {lab_pin.sym} 1820 800 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l170 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1980 800 0 0 {name=l171 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 2020 830 0 0 {name=l172 sig_type=std_logic lab=ds1p}
C {lab_pin.sym} 2020 800 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=M43 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l174 sig_type=std_logic lab=ds1p}
C {lab_pin.sym} 2180 800 0 0 {name=l175 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2220 830 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M44 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l178 sig_type=std_logic lab=lus1p}
C {lab_pin.sym} 2380 800 0 0 {name=l179 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2420 770 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l182 sig_type=std_logic lab=s1p}
C {lab_pin.sym} -20 1000 0 0 {name=l183 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 20 970 0 0 {name=l184 sig_type=std_logic lab=lus1p}
C {lab_pin.sym} 20 1000 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l186 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 180 1000 0 0 {name=l187 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 220 1030 0 0 {name=l188 sig_type=std_logic lab=lds1p}
C {lab_pin.sym} 220 1000 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M47 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l190 sig_type=std_logic lab=lds1p}
C {lab_pin.sym} 380 1000 0 0 {name=l191 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 1030 0 0 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l193 sig_type=std_logic lab=vss}
T {stage 2} -300 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M48 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l194 sig_type=std_logic lab=us2n}
C {lab_pin.sym} -20 1200 0 0 {name=l195 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1170 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M49 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l198 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 180 1200 0 0 {name=l199 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 220 1170 0 0 {name=l200 sig_type=std_logic lab=us2n}
C {lab_pin.sym} 220 1200 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l202 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 380 1200 0 0 {name=l203 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 420 1230 0 0 {name=l204 sig_type=std_logic lab=ds2n}
C {lab_pin.sym} 420 1200 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M51 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l206 sig_type=std_logic lab=ds2n}
C {lab_pin.sym} 580 1200 0 0 {name=l207 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 1230 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M52 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l210 sig_type=std_logic lab=lus2n}
C {lab_pin.sym} 780 1200 0 0 {name=l211 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 1170 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l214 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 980 1200 0 0 {name=l215 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1020 1170 0 0 {name=l216 sig_type=std_logic lab=lus2n}
C {lab_pin.sym} 1020 1200 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l218 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1180 1200 0 0 {name=l219 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1220 1230 0 0 {name=l220 sig_type=std_logic lab=lds2n}
C {lab_pin.sym} 1220 1200 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M55 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l222 sig_type=std_logic lab=lds2n}
C {lab_pin.sym} 1380 1200 0 0 {name=l223 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 1230 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M56 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l226 sig_type=std_logic lab=us2p}
C {lab_pin.sym} 1580 1200 0 0 {name=l227 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1620 1170 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l230 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1780 1200 0 0 {name=l231 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1820 1170 0 0 {name=l232 sig_type=std_logic lab=us2p}
C {lab_pin.sym} 1820 1200 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l234 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1980 1200 0 0 {name=l235 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2020 1230 0 0 {name=l236 sig_type=std_logic lab=ds2p}
C {lab_pin.sym} 2020 1200 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M59 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l238 sig_type=std_logic lab=ds2p}
C {lab_pin.sym} 2180 1200 0 0 {name=l239 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2220 1230 0 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l241 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M60 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l242 sig_type=std_logic lab=lus2p}
C {lab_pin.sym} 2380 1200 0 0 {name=l243 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2420 1170 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l246 sig_type=std_logic lab=s2p}
C {lab_pin.sym} -20 1400 0 0 {name=l247 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 20 1370 0 0 {name=l248 sig_type=std_logic lab=lus2p}
C {lab_pin.sym} 20 1400 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M62 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l250 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 180 1400 0 0 {name=l251 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 220 1430 0 0 {name=l252 sig_type=std_logic lab=lds2p}
C {lab_pin.sym} 220 1400 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M63 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l254 sig_type=std_logic lab=lds2p}
C {lab_pin.sym} 380 1400 0 0 {name=l255 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 1430 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l257 sig_type=std_logic lab=vss}
T {stage 3} -300 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M64 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l258 sig_type=std_logic lab=us3n}
C {lab_pin.sym} -20 1600 0 0 {name=l259 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 1570 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=M65 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l262 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 180 1600 0 0 {name=l263 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 220 1570 0 0 {name=l264 sig_type=std_logic lab=us3n}
C {lab_pin.sym} 220 1600 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M66 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l266 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 380 1600 0 0 {name=l267 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 420 1630 0 0 {name=l268 sig_type=std_logic lab=ds3n}
C {lab_pin.sym} 420 1600 0 0 {name=l269 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M67 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l270 sig_type=std_logic lab=ds3n}
C {lab_pin.sym} 580 1600 0 0 {name=l271 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 1630 0 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M68 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l274 sig_type=std_logic lab=lus3n}
C {lab_pin.sym} 780 1600 0 0 {name=l275 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 1570 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=M69 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l278 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 980 1600 0 0 {name=l279 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1020 1570 0 0 {name=l280 sig_type=std_logic lab=lus3n}
C {lab_pin.sym} 1020 1600 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M70 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l282 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1180 1600 0 0 {name=l283 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1220 1630 0 0 {name=l284 sig_type=std_logic lab=lds3n}
C {lab_pin.sym} 1220 1600 0 0 {name=l285 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=M71 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l286 sig_type=std_logic lab=lds3n}
C {lab_pin.sym} 1380 1600 0 0 {name=l287 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1420 1630 0 0 {name=l288 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l289 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=M72 W=5.4 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l290 sig_type=std_logic lab=us3p}
C {lab_pin.sym} 1580 1600 0 0 {name=l291 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1620 1570 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=M73 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l294 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1780 1600 0 0 {name=l295 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1820 1570 0 0 {name=l296 sig_type=std_logic lab=us3p}
C {lab_pin.sym} 1820 1600 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M74 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l298 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1980 1600 0 0 {name=l299 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2020 1630 0 0 {name=l300 sig_type=std_logic lab=ds3p}
C {lab_pin.sym} 2020 1600 0 0 {name=l301 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1600 0 0 {name=M75 W=2.7 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l302 sig_type=std_logic lab=ds3p}
C {lab_pin.sym} 2180 1600 0 0 {name=l303 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2220 1630 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1600 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=M76 W=5.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 0 {name=l306 sig_type=std_logic lab=lus3p}
C {lab_pin.sym} 2380 1600 0 0 {name=l307 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2420 1570 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1600 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M77 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l310 sig_type=std_logic lab=s3p}
C {lab_pin.sym} -20 1800 0 0 {name=l311 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 20 1770 0 0 {name=l312 sig_type=std_logic lab=lus3p}
C {lab_pin.sym} 20 1800 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=M78 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l314 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 180 1800 0 0 {name=l315 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 220 1830 0 0 {name=l316 sig_type=std_logic lab=lds3p}
C {lab_pin.sym} 220 1800 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M79 W=2.7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l318 sig_type=std_logic lab=lds3p}
C {lab_pin.sym} 380 1800 0 0 {name=l319 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 1830 0 0 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l321 sig_type=std_logic lab=vss}
T {I buffer} -300 1980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M80 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l322 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 2000 0 0 {name=l323 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 20 2030 0 0 {name=l324 sig_type=std_logic lab=tip}
C {lab_pin.sym} 20 2000 0 0 {name=l325 sig_type=std_logic lab=vss}
T {ring levels switch the pair fully} -60 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M81 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l326 sig_type=std_logic lab=ip}
C {lab_pin.sym} 180 2000 0 0 {name=l327 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 220 2030 0 0 {name=l328 sig_type=std_logic lab=tip}
C {lab_pin.sym} 220 2000 0 0 {name=l329 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M82 W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l330 sig_type=std_logic lab=tip}
C {lab_pin.sym} 380 2000 0 0 {name=l331 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 2030 0 0 {name=l332 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l333 sig_type=std_logic lab=vss}
T {8 units, 400 uA} 340 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2000 0 0 {name=R2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l334 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2030 0 0 {name=l335 sig_type=std_logic lab=ip}
C {lab_pin.sym} 580 2000 0 0 {name=l336 sig_type=std_logic lab=vss}
T {1 kohm with heads, 0.4 V a side} 540 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2000 0 0 {name=R3 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2030 0 0 {name=l338 sig_type=std_logic lab=in}
C {lab_pin.sym} 780 2000 0 0 {name=l339 sig_type=std_logic lab=vss}
T {Q buffer} -300 2180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M83 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l340 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 2200 0 0 {name=l341 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 20 2230 0 0 {name=l342 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 20 2200 0 0 {name=l343 sig_type=std_logic lab=vss}
T {ring levels switch the pair fully} -60 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=M84 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l344 sig_type=std_logic lab=qp}
C {lab_pin.sym} 180 2200 0 0 {name=l345 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 220 2230 0 0 {name=l346 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 220 2200 0 0 {name=l347 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M85 W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l348 sig_type=std_logic lab=tqp}
C {lab_pin.sym} 380 2200 0 0 {name=l349 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 2230 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l351 sig_type=std_logic lab=vss}
T {8 units, 400 uA} 340 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2200 0 0 {name=R4 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2170 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2230 0 0 {name=l353 sig_type=std_logic lab=qp}
C {lab_pin.sym} 580 2200 0 0 {name=l354 sig_type=std_logic lab=vss}
T {1 kohm with heads, 0.4 V a side} 540 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2200 0 0 {name=R5 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2170 0 0 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2230 0 0 {name=l356 sig_type=std_logic lab=qn}
C {lab_pin.sym} 780 2200 0 0 {name=l357 sig_type=std_logic lab=vss}
T {ring nodes} -300 2380 0 0 0.3 0.3 {}
C {capa.sym} 0 2500 0 0 {name=CW0 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2470 0 0 {name=lw0 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 0 2530 0 0 {name=lw1 sig_type=std_logic lab=vss}
C {capa.sym} 100 2500 0 0 {name=CW1 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2470 0 0 {name=lw2 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 100 2530 0 0 {name=lw3 sig_type=std_logic lab=vss}
C {capa.sym} 200 2500 0 0 {name=CW2 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2470 0 0 {name=lw4 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 200 2530 0 0 {name=lw5 sig_type=std_logic lab=vss}
C {capa.sym} 300 2500 0 0 {name=CW3 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2470 0 0 {name=lw6 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 300 2530 0 0 {name=lw7 sig_type=std_logic lab=vss}
C {capa.sym} 400 2500 0 0 {name=CW4 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2470 0 0 {name=lw8 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 400 2530 0 0 {name=lw9 sig_type=std_logic lab=vss}
C {capa.sym} 500 2500 0 0 {name=CW5 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 2470 0 0 {name=lw10 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 500 2530 0 0 {name=lw11 sig_type=std_logic lab=vss}
C {capa.sym} 600 2500 0 0 {name=CW6 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2470 0 0 {name=lw12 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 600 2530 0 0 {name=lw13 sig_type=std_logic lab=vss}
C {capa.sym} 700 2500 0 0 {name=CW7 m=1 value=3.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 2470 0 0 {name=lw14 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 700 2530 0 0 {name=lw15 sig_type=std_logic lab=vss}
T {estimated wire load, 20 um of met1 on every ring node (0.17 fF/um)} -60 2445 0 0 0.2 0.2 {}
T {threshold current} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M90 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l400 sig_type=std_logic lab=follow_gate}
C {lab_pin.sym} -20 -400 0 0 {name=l401 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -370 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l403 sig_type=std_logic lab=vss}
T {about 4 uA, so M91 sits in weak inversion} -60 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M91 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l404 sig_type=std_logic lab=follow_gate}
C {lab_pin.sym} 180 -400 0 0 {name=l405 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 220 -430 0 0 {name=l406 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l407 sig_type=std_logic lab=vdd}
T {wide and lightly biased, its Vsg of about 0.5 V falls by about 1.7 mV/C} 140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 400 -400 0 0 {name=R6 W=0.5 L=158 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -370 0 0 {name=l409 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 380 -400 0 0 {name=l410 sig_type=std_logic lab=vss}
T {n-diffusion rises 0.14 %/C, so the current through it falls about 0.5 %/C, 14 uA at 27 C} 340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M92 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l411 sig_type=std_logic lab=nref}
C {lab_pin.sym} 580 -400 0 0 {name=l412 sig_type=std_logic lab=follow_gate}
C {lab_pin.sym} 620 -430 0 0 {name=l413 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 620 -400 0 0 {name=l414 sig_type=std_logic lab=threshold}
T {holds the Vsg of M91 across R6 and adds its current to the reference. Its well is on its source, to keep its Vsg low at ss.} 540 -355 0 0 0.2 0.2 {}
T {band2 leg, rate} -300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M86 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l358 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -20 -200 0 0 {name=l359 sig_type=std_logic lab=band2}
C {lab_pin.sym} 20 -170 0 0 {name=l360 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 20 -200 0 0 {name=l361 sig_type=std_logic lab=vss}
T {twice the other switches for twice their current, drop under 20 mV} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M87 W=1 L=1 nf=1 mult=52 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l362 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 180 -200 0 0 {name=l363 sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 -170 0 0 {name=l364 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l365 sig_type=std_logic lab=vss}
T {52 units, four band steps} 140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M88 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l366 sig_type=std_logic lab=nref}
C {lab_pin.sym} 380 -200 0 0 {name=l367 sig_type=std_logic lab=rate}
C {lab_pin.sym} 420 -170 0 0 {name=l368 sig_type=std_logic lab=rleg}
C {lab_pin.sym} 420 -200 0 0 {name=l369 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M89 W=1 L=1 nf=1 mult=21 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l370 sig_type=std_logic lab=rleg}
C {lab_pin.sym} 580 -200 0 0 {name=l371 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 -170 0 0 {name=l372 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l373 sig_type=std_logic lab=vss}
T {21 more reference units, every leg at 0.849 of its current for 531.25 MHz} 540 -155 0 0 0.2 0.2 {}
T {vbg is not used in this cell. The regulated ring that would take its reference from it is not adopted.} -600 530 0 0 0.2 0.2 {}
T {start-up detector} -300 2680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=RU1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2800 0 0 {name=l374 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 2770 0 0 {name=l375 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 0 2830 0 0 {name=l376 sig_type=std_logic lab=fs0p}
T {100 um, with CU1 a 5 ns filter, so the stacks see the mean of s0p and s0n and stay nearly off while the ring runs} -60 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 2800 0 0 {name=RU2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 2800 0 0 {name=l377 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2770 0 0 {name=l378 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 240 2830 0 0 {name=l379 sig_type=std_logic lab=fs0n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2800 0 0 {name=CU1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 2770 0 0 {name=l380 sig_type=std_logic lab=fs0p}
C {lab_pin.sym} 480 2830 0 0 {name=l381 sig_type=std_logic lab=vss}
T {50 fF} 420 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2800 0 0 {name=CU2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 2770 0 0 {name=l382 sig_type=std_logic lab=fs0n}
C {lab_pin.sym} 720 2830 0 0 {name=l383 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2800 0 0 {name=MU1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2770 0 0 {name=l384 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 980 2830 0 0 {name=l385 sig_type=std_logic lab=su1}
C {lab_pin.sym} 940 2800 0 0 {name=l386 sig_type=std_logic lab=fs0p}
C {lab_pin.sym} 980 2800 0 0 {name=l387 sig_type=std_logic lab=vss}
T {pulls s0n down only while both sides are high} 900 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MU2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l388 sig_type=std_logic lab=su1}
C {lab_pin.sym} 1220 2830 0 0 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l390 sig_type=std_logic lab=fs0n}
C {lab_pin.sym} 1220 2800 0 0 {name=l391 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2800 0 0 {name=MU3 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2830 0 0 {name=l392 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 1460 2770 0 0 {name=l393 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1420 2800 0 0 {name=l394 sig_type=std_logic lab=fs0p}
C {lab_pin.sym} 1460 2800 0 0 {name=l395 sig_type=std_logic lab=vdd}
T {pulls s0n up only while both sides are low. Only s0n gets the stacks, because a symmetric pair holds p = n.} 1380 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2800 0 0 {name=MU4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 0 {name=l396 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1700 2770 0 0 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2800 0 0 {name=l398 sig_type=std_logic lab=fs0n}
C {lab_pin.sym} 1700 2800 0 0 {name=l399 sig_type=std_logic lab=vdd}
