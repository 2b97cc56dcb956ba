v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision pair} -800 -650 0 0 0.5 0.5 {}
C {ipin.sym} -800 0 0 0 {name=p0 lab=dp}
C {ipin.sym} -800 40 0 0 {name=p1 lab=dn}
C {ipin.sym} -800 80 0 0 {name=p2 lab=ckp}
C {ipin.sym} -800 120 0 0 {name=p3 lab=ckn}
C {opin.sym} -800 160 0 0 {name=p4 lab=d0p}
C {opin.sym} -800 200 0 0 {name=p5 lab=d0n}
C {opin.sym} -800 240 0 0 {name=p6 lab=d1p}
C {opin.sym} -800 280 0 0 {name=p7 lab=d1n}
C {ipin.sym} -800 320 0 0 {name=p8 lab=vbn}
C {iopin.sym} -800 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 400 0 0 {name=p10 lab=vss}
T {clock buffer} -400 -500 0 0 0.2 0.2 {}
T {all eight latches have the sizes of the first} 200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -300 -400 0 0 {name=R1 L=1.0 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -430 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -370 0 0 {name=l15 sig_type=std_logic lab=clktop}
C {lab_pin.sym} -320 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {257 ohm at 1.2 mA, clock 0.3 V below the data} -280 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -400 -250 0 0 {name=R2 L=1.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -280 0 0 {name=l19 sig_type=std_logic lab=clktop}
C {lab_pin.sym} -400 -220 0 0 {name=l20 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -420 -250 0 0 {name=l21 sig_type=std_logic lab=vss}
T {348 ohm, 0.3 to 0.4 V clock swing} -380 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -200 -250 0 0 {name=R3 L=1.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -280 0 0 {name=l24 sig_type=std_logic lab=clktop}
C {lab_pin.sym} -200 -220 0 0 {name=l25 sig_type=std_logic lab=clkp}
C {lab_pin.sym} -220 -250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l28 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -420 -100 0 0 {name=l29 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -380 -70 0 0 {name=l30 sig_type=std_logic lab=clktail}
C {lab_pin.sym} -380 -100 0 0 {name=l31 sig_type=std_logic lab=vss}
T {8 um, small load on the delay line} -360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l34 sig_type=std_logic lab=clkp}
C {lab_pin.sym} -220 -100 0 0 {name=l35 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -180 -70 0 0 {name=l36 sig_type=std_logic lab=clktail}
C {lab_pin.sym} -180 -100 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=M3 W=2 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 20 0 0 {name=l39 sig_type=std_logic lab=clktail}
C {lab_pin.sym} -320 50 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 80 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 50 0 0 {name=l42 sig_type=std_logic lab=vss}
T {24 unit tails, 1200 uA for 16 clock gates} -260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 450 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 420 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -300 480 0 0 {name=l54 sig_type=std_logic lab=vss}
T {0.45 pF, holds vbn against tail kickback} -280 430 0 0 0.2 0.2 {}
T {FF1 master, phase 0} 200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 100 0 0 {name=R4 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l59 sig_type=std_logic lab=master0n}
C {lab_pin.sym} 180 100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1 kohm with 0.22 kohm of heads, 0.4 V swing at 400 uA} 220 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 100 0 0 {name=R5 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l64 sig_type=std_logic lab=master0p}
C {lab_pin.sym} 300 100 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l67 sig_type=std_logic lab=master0n}
C {lab_pin.sym} 180 220 0 0 {name=l68 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 250 0 0 {name=l69 sig_type=std_logic lab=track_master0}
C {lab_pin.sym} 220 220 0 0 {name=l70 sig_type=std_logic lab=vss}
T {4 um, light load on the driver} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l73 sig_type=std_logic lab=master0p}
C {lab_pin.sym} 300 220 0 0 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 250 0 0 {name=l75 sig_type=std_logic lab=track_master0}
C {lab_pin.sym} 340 220 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=M6 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l78 sig_type=std_logic lab=master0n}
C {lab_pin.sym} 420 220 0 0 {name=l79 sig_type=std_logic lab=master0p}
C {lab_pin.sym} 460 250 0 0 {name=l80 sig_type=std_logic lab=hold_master0}
C {lab_pin.sym} 460 220 0 0 {name=l81 sig_type=std_logic lab=vss}
T {14 um, so that the hold loop gain stays above one when hot with low poly resistance} 480 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=M7 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 190 0 0 {name=l84 sig_type=std_logic lab=master0p}
C {lab_pin.sym} 540 220 0 0 {name=l85 sig_type=std_logic lab=master0n}
C {lab_pin.sym} 580 250 0 0 {name=l86 sig_type=std_logic lab=hold_master0}
C {lab_pin.sym} 580 220 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=M8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 310 0 0 {name=l89 sig_type=std_logic lab=track_master0}
C {lab_pin.sym} 240 340 0 0 {name=l90 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 280 370 0 0 {name=l91 sig_type=std_logic lab=tail_master0}
C {lab_pin.sym} 280 340 0 0 {name=l92 sig_type=std_logic lab=vss}
T {8 um, 4 % of the tail left in the off side} 300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=M9 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=l95 sig_type=std_logic lab=hold_master0}
C {lab_pin.sym} 480 340 0 0 {name=l96 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 520 370 0 0 {name=l97 sig_type=std_logic lab=tail_master0}
C {lab_pin.sym} 520 340 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 460 0 0 {name=M10 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 430 0 0 {name=l100 sig_type=std_logic lab=tail_master0}
C {lab_pin.sym} 360 460 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 490 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 460 0 0 {name=l103 sig_type=std_logic lab=vss}
T {8 unit tails, 400 uA} 420 440 0 0 0.2 0.2 {}
T {FF1 slave, phase 0} 800 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 100 0 0 {name=R6 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 130 0 0 {name=l108 sig_type=std_logic lab=decide0n}
C {lab_pin.sym} 780 100 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 100 0 0 {name=R7 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 70 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 0 0 {name=l112 sig_type=std_logic lab=decide0p}
C {lab_pin.sym} 900 100 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l115 sig_type=std_logic lab=decide0n}
C {lab_pin.sym} 780 220 0 0 {name=l116 sig_type=std_logic lab=master0p}
C {lab_pin.sym} 820 250 0 0 {name=l117 sig_type=std_logic lab=track_decide0}
C {lab_pin.sym} 820 220 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 190 0 0 {name=l120 sig_type=std_logic lab=decide0p}
C {lab_pin.sym} 900 220 0 0 {name=l121 sig_type=std_logic lab=master0n}
C {lab_pin.sym} 940 250 0 0 {name=l122 sig_type=std_logic lab=track_decide0}
C {lab_pin.sym} 940 220 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M13 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l125 sig_type=std_logic lab=decide0n}
C {lab_pin.sym} 1020 220 0 0 {name=l126 sig_type=std_logic lab=decide0p}
C {lab_pin.sym} 1060 250 0 0 {name=l127 sig_type=std_logic lab=hold_decide0}
C {lab_pin.sym} 1060 220 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 220 0 0 {name=M14 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 190 0 0 {name=l130 sig_type=std_logic lab=decide0p}
C {lab_pin.sym} 1140 220 0 0 {name=l131 sig_type=std_logic lab=decide0n}
C {lab_pin.sym} 1180 250 0 0 {name=l132 sig_type=std_logic lab=hold_decide0}
C {lab_pin.sym} 1180 220 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 340 0 0 {name=M15 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 310 0 0 {name=l135 sig_type=std_logic lab=track_decide0}
C {lab_pin.sym} 840 340 0 0 {name=l136 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 880 370 0 0 {name=l137 sig_type=std_logic lab=tail_decide0}
C {lab_pin.sym} 880 340 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 340 0 0 {name=M16 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 310 0 0 {name=l140 sig_type=std_logic lab=hold_decide0}
C {lab_pin.sym} 1080 340 0 0 {name=l141 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1120 370 0 0 {name=l142 sig_type=std_logic lab=tail_decide0}
C {lab_pin.sym} 1120 340 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 460 0 0 {name=M17 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 430 0 0 {name=l145 sig_type=std_logic lab=tail_decide0}
C {lab_pin.sym} 960 460 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 490 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 460 0 0 {name=l148 sig_type=std_logic lab=vss}
T {FF2 master, phase 0} 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 100 0 0 {name=R8 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 70 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 130 0 0 {name=l152 sig_type=std_logic lab=retime0n}
C {lab_pin.sym} 1380 100 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 100 0 0 {name=R9 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 70 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 130 0 0 {name=l156 sig_type=std_logic lab=retime0p}
C {lab_pin.sym} 1500 100 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=M18 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l159 sig_type=std_logic lab=retime0n}
C {lab_pin.sym} 1380 220 0 0 {name=l160 sig_type=std_logic lab=decide0p}
C {lab_pin.sym} 1420 250 0 0 {name=l161 sig_type=std_logic lab=track_retime0}
C {lab_pin.sym} 1420 220 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 190 0 0 {name=l164 sig_type=std_logic lab=retime0p}
C {lab_pin.sym} 1500 220 0 0 {name=l165 sig_type=std_logic lab=decide0n}
C {lab_pin.sym} 1540 250 0 0 {name=l166 sig_type=std_logic lab=track_retime0}
C {lab_pin.sym} 1540 220 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 220 0 0 {name=M20 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 190 0 0 {name=l169 sig_type=std_logic lab=retime0n}
C {lab_pin.sym} 1620 220 0 0 {name=l170 sig_type=std_logic lab=retime0p}
C {lab_pin.sym} 1660 250 0 0 {name=l171 sig_type=std_logic lab=hold_retime0}
C {lab_pin.sym} 1660 220 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 220 0 0 {name=M21 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 190 0 0 {name=l174 sig_type=std_logic lab=retime0p}
C {lab_pin.sym} 1740 220 0 0 {name=l175 sig_type=std_logic lab=retime0n}
C {lab_pin.sym} 1780 250 0 0 {name=l176 sig_type=std_logic lab=hold_retime0}
C {lab_pin.sym} 1780 220 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 340 0 0 {name=M22 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 310 0 0 {name=l179 sig_type=std_logic lab=track_retime0}
C {lab_pin.sym} 1440 340 0 0 {name=l180 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1480 370 0 0 {name=l181 sig_type=std_logic lab=tail_retime0}
C {lab_pin.sym} 1480 340 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 340 0 0 {name=M23 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 310 0 0 {name=l184 sig_type=std_logic lab=hold_retime0}
C {lab_pin.sym} 1680 340 0 0 {name=l185 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1720 370 0 0 {name=l186 sig_type=std_logic lab=tail_retime0}
C {lab_pin.sym} 1720 340 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 460 0 0 {name=M24 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 430 0 0 {name=l189 sig_type=std_logic lab=tail_retime0}
C {lab_pin.sym} 1560 460 0 0 {name=l190 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1600 490 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 460 0 0 {name=l192 sig_type=std_logic lab=vss}
T {FF2 slave, phase 0} 2000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 100 0 0 {name=R10 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 70 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 130 0 0 {name=l196 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 1980 100 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 100 0 0 {name=R11 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 70 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 130 0 0 {name=l200 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 2100 100 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l203 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 1980 220 0 0 {name=l204 sig_type=std_logic lab=retime0p}
C {lab_pin.sym} 2020 250 0 0 {name=l205 sig_type=std_logic lab=track_out0}
C {lab_pin.sym} 2020 220 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 220 0 0 {name=M26 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 190 0 0 {name=l208 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 2100 220 0 0 {name=l209 sig_type=std_logic lab=retime0n}
C {lab_pin.sym} 2140 250 0 0 {name=l210 sig_type=std_logic lab=track_out0}
C {lab_pin.sym} 2140 220 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=M27 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 190 0 0 {name=l213 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 2220 220 0 0 {name=l214 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 2260 250 0 0 {name=l215 sig_type=std_logic lab=hold_out0}
C {lab_pin.sym} 2260 220 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 220 0 0 {name=M28 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 190 0 0 {name=l218 sig_type=std_logic lab=d0p}
C {lab_pin.sym} 2340 220 0 0 {name=l219 sig_type=std_logic lab=d0n}
C {lab_pin.sym} 2380 250 0 0 {name=l220 sig_type=std_logic lab=hold_out0}
C {lab_pin.sym} 2380 220 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2060 340 0 0 {name=M29 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 310 0 0 {name=l223 sig_type=std_logic lab=track_out0}
C {lab_pin.sym} 2040 340 0 0 {name=l224 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 2080 370 0 0 {name=l225 sig_type=std_logic lab=tail_out0}
C {lab_pin.sym} 2080 340 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 340 0 0 {name=M30 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 310 0 0 {name=l228 sig_type=std_logic lab=hold_out0}
C {lab_pin.sym} 2280 340 0 0 {name=l229 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2320 370 0 0 {name=l230 sig_type=std_logic lab=tail_out0}
C {lab_pin.sym} 2320 340 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 460 0 0 {name=M31 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 430 0 0 {name=l233 sig_type=std_logic lab=tail_out0}
C {lab_pin.sym} 2160 460 0 0 {name=l234 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2200 490 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 460 0 0 {name=l236 sig_type=std_logic lab=vss}
T {FF1 master, phase 1} 200 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 700 0 0 {name=R12 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 730 0 0 {name=l240 sig_type=std_logic lab=master1n}
C {lab_pin.sym} 180 700 0 0 {name=l241 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 700 0 0 {name=R13 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 670 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 730 0 0 {name=l244 sig_type=std_logic lab=master1p}
C {lab_pin.sym} 300 700 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=M32 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l247 sig_type=std_logic lab=master1n}
C {lab_pin.sym} 180 820 0 0 {name=l248 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 850 0 0 {name=l249 sig_type=std_logic lab=track_master1}
C {lab_pin.sym} 220 820 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 820 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 790 0 0 {name=l252 sig_type=std_logic lab=master1p}
C {lab_pin.sym} 300 820 0 0 {name=l253 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 850 0 0 {name=l254 sig_type=std_logic lab=track_master1}
C {lab_pin.sym} 340 820 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 820 0 0 {name=M34 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 790 0 0 {name=l257 sig_type=std_logic lab=master1n}
C {lab_pin.sym} 420 820 0 0 {name=l258 sig_type=std_logic lab=master1p}
C {lab_pin.sym} 460 850 0 0 {name=l259 sig_type=std_logic lab=hold_master1}
C {lab_pin.sym} 460 820 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 820 0 0 {name=M35 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 790 0 0 {name=l262 sig_type=std_logic lab=master1p}
C {lab_pin.sym} 540 820 0 0 {name=l263 sig_type=std_logic lab=master1n}
C {lab_pin.sym} 580 850 0 0 {name=l264 sig_type=std_logic lab=hold_master1}
C {lab_pin.sym} 580 820 0 0 {name=l265 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 940 0 0 {name=M36 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 910 0 0 {name=l267 sig_type=std_logic lab=track_master1}
C {lab_pin.sym} 240 940 0 0 {name=l268 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 280 970 0 0 {name=l269 sig_type=std_logic lab=tail_master1}
C {lab_pin.sym} 280 940 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 940 0 0 {name=M37 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 910 0 0 {name=l272 sig_type=std_logic lab=hold_master1}
C {lab_pin.sym} 480 940 0 0 {name=l273 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 520 970 0 0 {name=l274 sig_type=std_logic lab=tail_master1}
C {lab_pin.sym} 520 940 0 0 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 1060 0 0 {name=M38 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1030 0 0 {name=l277 sig_type=std_logic lab=tail_master1}
C {lab_pin.sym} 360 1060 0 0 {name=l278 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 1090 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1060 0 0 {name=l280 sig_type=std_logic lab=vss}
T {FF1 slave, phase 1} 800 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 700 0 0 {name=R14 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 730 0 0 {name=l284 sig_type=std_logic lab=decide1n}
C {lab_pin.sym} 780 700 0 0 {name=l285 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 700 0 0 {name=R15 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 670 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 730 0 0 {name=l288 sig_type=std_logic lab=decide1p}
C {lab_pin.sym} 900 700 0 0 {name=l289 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=M39 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 790 0 0 {name=l291 sig_type=std_logic lab=decide1n}
C {lab_pin.sym} 780 820 0 0 {name=l292 sig_type=std_logic lab=master1p}
C {lab_pin.sym} 820 850 0 0 {name=l293 sig_type=std_logic lab=track_decide1}
C {lab_pin.sym} 820 820 0 0 {name=l294 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 820 0 0 {name=M40 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 790 0 0 {name=l296 sig_type=std_logic lab=decide1p}
C {lab_pin.sym} 900 820 0 0 {name=l297 sig_type=std_logic lab=master1n}
C {lab_pin.sym} 940 850 0 0 {name=l298 sig_type=std_logic lab=track_decide1}
C {lab_pin.sym} 940 820 0 0 {name=l299 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M41 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 790 0 0 {name=l301 sig_type=std_logic lab=decide1n}
C {lab_pin.sym} 1020 820 0 0 {name=l302 sig_type=std_logic lab=decide1p}
C {lab_pin.sym} 1060 850 0 0 {name=l303 sig_type=std_logic lab=hold_decide1}
C {lab_pin.sym} 1060 820 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 820 0 0 {name=M42 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 790 0 0 {name=l306 sig_type=std_logic lab=decide1p}
C {lab_pin.sym} 1140 820 0 0 {name=l307 sig_type=std_logic lab=decide1n}
C {lab_pin.sym} 1180 850 0 0 {name=l308 sig_type=std_logic lab=hold_decide1}
C {lab_pin.sym} 1180 820 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 940 0 0 {name=M43 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 910 0 0 {name=l311 sig_type=std_logic lab=track_decide1}
C {lab_pin.sym} 840 940 0 0 {name=l312 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 880 970 0 0 {name=l313 sig_type=std_logic lab=tail_decide1}
C {lab_pin.sym} 880 940 0 0 {name=l314 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 940 0 0 {name=M44 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 910 0 0 {name=l316 sig_type=std_logic lab=hold_decide1}
C {lab_pin.sym} 1080 940 0 0 {name=l317 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1120 970 0 0 {name=l318 sig_type=std_logic lab=tail_decide1}
C {lab_pin.sym} 1120 940 0 0 {name=l319 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1060 0 0 {name=M45 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l321 sig_type=std_logic lab=tail_decide1}
C {lab_pin.sym} 960 1060 0 0 {name=l322 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 1090 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1060 0 0 {name=l324 sig_type=std_logic lab=vss}
T {FF2 master, phase 1} 1400 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 700 0 0 {name=R16 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 670 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 730 0 0 {name=l328 sig_type=std_logic lab=retime1n}
C {lab_pin.sym} 1380 700 0 0 {name=l329 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 700 0 0 {name=R17 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 670 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 730 0 0 {name=l332 sig_type=std_logic lab=retime1p}
C {lab_pin.sym} 1500 700 0 0 {name=l333 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 820 0 0 {name=M46 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l335 sig_type=std_logic lab=retime1n}
C {lab_pin.sym} 1380 820 0 0 {name=l336 sig_type=std_logic lab=decide1p}
C {lab_pin.sym} 1420 850 0 0 {name=l337 sig_type=std_logic lab=track_retime1}
C {lab_pin.sym} 1420 820 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 820 0 0 {name=M47 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 790 0 0 {name=l340 sig_type=std_logic lab=retime1p}
C {lab_pin.sym} 1500 820 0 0 {name=l341 sig_type=std_logic lab=decide1n}
C {lab_pin.sym} 1540 850 0 0 {name=l342 sig_type=std_logic lab=track_retime1}
C {lab_pin.sym} 1540 820 0 0 {name=l343 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 820 0 0 {name=M48 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 790 0 0 {name=l345 sig_type=std_logic lab=retime1n}
C {lab_pin.sym} 1620 820 0 0 {name=l346 sig_type=std_logic lab=retime1p}
C {lab_pin.sym} 1660 850 0 0 {name=l347 sig_type=std_logic lab=hold_retime1}
C {lab_pin.sym} 1660 820 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 820 0 0 {name=M49 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 790 0 0 {name=l350 sig_type=std_logic lab=retime1p}
C {lab_pin.sym} 1740 820 0 0 {name=l351 sig_type=std_logic lab=retime1n}
C {lab_pin.sym} 1780 850 0 0 {name=l352 sig_type=std_logic lab=hold_retime1}
C {lab_pin.sym} 1780 820 0 0 {name=l353 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 940 0 0 {name=M50 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 910 0 0 {name=l355 sig_type=std_logic lab=track_retime1}
C {lab_pin.sym} 1440 940 0 0 {name=l356 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1480 970 0 0 {name=l357 sig_type=std_logic lab=tail_retime1}
C {lab_pin.sym} 1480 940 0 0 {name=l358 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 940 0 0 {name=M51 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 910 0 0 {name=l360 sig_type=std_logic lab=hold_retime1}
C {lab_pin.sym} 1680 940 0 0 {name=l361 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1720 970 0 0 {name=l362 sig_type=std_logic lab=tail_retime1}
C {lab_pin.sym} 1720 940 0 0 {name=l363 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1060 0 0 {name=M52 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 1030 0 0 {name=l365 sig_type=std_logic lab=tail_retime1}
C {lab_pin.sym} 1560 1060 0 0 {name=l366 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1600 1090 0 0 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1060 0 0 {name=l368 sig_type=std_logic lab=vss}
T {FF2 slave, phase 1} 2000 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 700 0 0 {name=R18 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 670 0 0 {name=l371 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 730 0 0 {name=l372 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1980 700 0 0 {name=l373 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 700 0 0 {name=R19 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 670 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 730 0 0 {name=l376 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2100 700 0 0 {name=l377 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 820 0 0 {name=M53 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 790 0 0 {name=l379 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1980 820 0 0 {name=l380 sig_type=std_logic lab=retime1p}
C {lab_pin.sym} 2020 850 0 0 {name=l381 sig_type=std_logic lab=track_out1}
C {lab_pin.sym} 2020 820 0 0 {name=l382 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 820 0 0 {name=M54 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 790 0 0 {name=l384 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2100 820 0 0 {name=l385 sig_type=std_logic lab=retime1n}
C {lab_pin.sym} 2140 850 0 0 {name=l386 sig_type=std_logic lab=track_out1}
C {lab_pin.sym} 2140 820 0 0 {name=l387 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 820 0 0 {name=M55 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 790 0 0 {name=l389 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 2220 820 0 0 {name=l390 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2260 850 0 0 {name=l391 sig_type=std_logic lab=hold_out1}
C {lab_pin.sym} 2260 820 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 820 0 0 {name=M56 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 790 0 0 {name=l394 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2340 820 0 0 {name=l395 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 2380 850 0 0 {name=l396 sig_type=std_logic lab=hold_out1}
C {lab_pin.sym} 2380 820 0 0 {name=l397 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2060 940 0 0 {name=M57 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 910 0 0 {name=l399 sig_type=std_logic lab=track_out1}
C {lab_pin.sym} 2040 940 0 0 {name=l400 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2080 970 0 0 {name=l401 sig_type=std_logic lab=tail_out1}
C {lab_pin.sym} 2080 940 0 0 {name=l402 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 940 0 0 {name=M58 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 910 0 0 {name=l404 sig_type=std_logic lab=hold_out1}
C {lab_pin.sym} 2280 940 0 0 {name=l405 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 2320 970 0 0 {name=l406 sig_type=std_logic lab=tail_out1}
C {lab_pin.sym} 2320 940 0 0 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1060 0 0 {name=M59 W=2 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1030 0 0 {name=l409 sig_type=std_logic lab=tail_out1}
C {lab_pin.sym} 2160 1060 0 0 {name=l410 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2200 1090 0 0 {name=l411 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1060 0 0 {name=l412 sig_type=std_logic lab=vss}
