v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Signal detect} -200 -760 0 0 0.4 0.4 {}
C {ipin.sym} -200 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -640 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -600 0 0 {name=p3 lab=sd_ref}
C {opin.sym} -200 -560 0 0 {name=p4 lab=sig_det}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -440 0 0 {name=p7 lab=vss}
T {AC-coupled rectifier} 100 -720 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 -570 0 0 {name=l2 sig_type=std_logic lab=gp}
T {about 200 fF, large beside the gate so most of the signal passes; the cell loads each of dp and dn with about 20 fF at 625 MHz} 140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 -570 0 0 {name=l4 sig_type=std_logic lab=gn}
T {matches C1} 540 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -400 0 0 {name=R1 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 0 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 100 -370 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 80 -400 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 1 Mohm, high-pass under 1 MHz, far below the 9.8 MHz PRBS7 lines} 140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -400 0 0 {name=R2 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 0 {name=l8 sig_type=std_logic lab=gn}
C {lab_pin.sym} 500 -370 0 0 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matches R1} 540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l12 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 -170 0 1 {name=l13 sig_type=std_logic lab=rs}
C {lab_pin.sym} 120 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {max follower near subthreshold, 4 um2 for matching} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l16 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 -170 0 1 {name=l17 sig_type=std_logic lab=rs}
C {lab_pin.sym} 520 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matches M1} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3 W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 80 0 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {about 3 uA from the unit tail bias, 5 um2 so the two tails match} 140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l23 sig_type=std_logic lab=rs}
C {lab_pin.sym} 500 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {holds the peak between transitions} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 -200 0 0 {name=R3 W=0.35 L=2 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -230 0 0 {name=l25 sig_type=std_logic lab=rs}
C {lab_pin.sym} 900 -170 0 0 {name=l26 sig_type=std_logic lab=rsf}
C {lab_pin.sym} 880 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {about 12 kohm, filters with C4 and the pair's gate in about 3.5 ns, well inside a step of the bench} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l28 sig_type=std_logic lab=rsf}
C {lab_pin.sym} 900 30 0 0 {name=l29 sig_type=std_logic lab=vss}
T {about 50 fF} 940 -20 0 0 0.2 0.2 {}
T {Reference rectifier at the threshold} 1300 -720 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -600 0 0 {name=R4 W=0.69 L=145 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -630 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -570 0 0 {name=l31 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1280 -600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {about 70 kohm at 10 uA, puts vg near vdd - 0.8 V} 1340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=R5 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -430 0 0 {name=l33 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1300 -370 0 0 {name=l34 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1280 -400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {hysteresis segment, about 0.1 kohm, wide to keep its heads small} 1340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=R6 W=1.41 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l36 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1300 -170 0 0 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {about 5.3 kohm, vgh - vg sets the loss threshold, 30 um2 for matching} 1340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R7 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l39 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1300 30 0 0 {name=l40 sig_type=std_logic lab=sd_ref}
C {lab_pin.sym} 1280 0 0 0 {name=l41 sig_type=std_logic lab=vss}
T {holds M5 well below M4 so M4 alone sets rr} 1340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l43 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1720 -170 0 1 {name=l44 sig_type=std_logic lab=rr}
C {lab_pin.sym} 1720 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
T {copies M1} 1740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l47 sig_type=std_logic lab=sd_ref}
C {lab_pin.sym} 2120 -170 0 1 {name=l48 sig_type=std_logic lab=rr}
C {lab_pin.sym} 2120 -200 0 1 {name=l49 sig_type=std_logic lab=vss}
T {copies M2} 2140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M6 W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l50 sig_type=std_logic lab=rr}
C {lab_pin.sym} 1680 0 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l53 sig_type=std_logic lab=vss}
T {copies M3} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l54 sig_type=std_logic lab=rr}
C {lab_pin.sym} 2100 30 0 0 {name=l55 sig_type=std_logic lab=vss}
T {matches C3} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 -200 0 0 {name=R8 W=0.35 L=2 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -230 0 0 {name=l56 sig_type=std_logic lab=rr}
C {lab_pin.sym} 2500 -170 0 0 {name=l57 sig_type=std_logic lab=rrf}
C {lab_pin.sym} 2480 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
T {same filter as the signal side} 2540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l59 sig_type=std_logic lab=rrf}
C {lab_pin.sym} 2500 30 0 0 {name=l60 sig_type=std_logic lab=vss}
T {matches C4} 2540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=M7 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l61 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1680 -600 0 0 {name=l62 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 1720 -570 0 1 {name=l63 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1720 -600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {upper tap while the signal is lost} 1740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=M21 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l65 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 2080 -600 0 0 {name=l66 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 2120 -570 0 1 {name=l67 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 2120 -600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {lower tap while a signal is present, no DC current so any size will do} 2140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -600 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -630 0 0 {name=l69 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 2500 -570 0 0 {name=l70 sig_type=std_logic lab=vss}
T {about 200 fF, swamps the switches' charge injection, which would kick the reference against the flip} 2540 -620 0 0 0.2 0.2 {}
T {Comparator} 100 200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M8 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l71 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 400 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 430 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l74 sig_type=std_logic lab=vss}
T {about 3 uA for the PMOS bias} 140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l76 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 430 0 1 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {diode of the PMOS bias} 540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=M10 W=2 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 430 0 1 {name=l81 sig_type=std_logic lab=ct}
C {lab_pin.sym} 920 400 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {tail, about 12 uA, so the comparator resolves a few mV in tens of ns} 940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M11 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l83 sig_type=std_logic lab=ct}
C {lab_pin.sym} 880 600 0 0 {name=l84 sig_type=std_logic lab=rsf}
C {lab_pin.sym} 920 630 0 1 {name=l85 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 920 600 0 1 {name=l86 sig_type=std_logic lab=ct}
T {low-Vt pair, room for the tail with inputs near 0.4 V, 64 um2 because this device matches worst in the kit} 940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=M12 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l87 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1280 600 0 0 {name=l88 sig_type=std_logic lab=rrf}
C {lab_pin.sym} 1320 630 0 1 {name=l89 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1320 600 0 1 {name=l90 sig_type=std_logic lab=ct}
T {matches M11} 1340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l91 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 880 800 0 0 {name=l92 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 920 830 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l94 sig_type=std_logic lab=vss}
T {mirror load, long for matching} 940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M14 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l95 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 800 0 0 {name=l96 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1320 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l98 sig_type=std_logic lab=vss}
T {matches M13} 1340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=M15 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l99 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1680 800 0 0 {name=l100 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1720 830 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 800 0 1 {name=l102 sig_type=std_logic lab=vss}
T {same size and current as M13, so no systematic offset} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=M16 W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 600 0 0 {name=l104 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 630 0 1 {name=l105 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1720 600 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {second stage load, about 6 uA} 1740 580 0 0 0.2 0.2 {}
T {Schmitt output, so sig_det snaps while o2 passes slowly through the trip} 2100 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l107 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2080 1000 0 0 {name=l108 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2120 1030 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l110 sig_type=std_logic lab=vss}
T {lower half of the pull-down} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l111 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 2080 800 0 0 {name=l112 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2120 830 0 1 {name=l113 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2120 800 0 1 {name=l114 sig_type=std_logic lab=vss}
T {upper half of the pull-down} 2140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 800 0 0 {name=l116 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 2920 830 0 1 {name=l117 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2920 800 0 1 {name=l118 sig_type=std_logic lab=vss}
T {feedback, sets the upper trip} 2940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l120 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2120 430 0 1 {name=l121 sig_type=std_logic lab=np}
C {lab_pin.sym} 2120 400 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {upper half of the pull-up, drives the wire to the logic} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l123 sig_type=std_logic lab=np}
C {lab_pin.sym} 2080 600 0 0 {name=l124 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2120 630 0 1 {name=l125 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 2120 600 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {lower half of the pull-up} 2140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 600 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 570 0 1 {name=l127 sig_type=std_logic lab=np}
C {lab_pin.sym} 2880 600 0 0 {name=l128 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 2920 630 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 600 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {feedback, sets the lower trip} 2940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l131 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 2480 800 0 0 {name=l132 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 2520 830 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 800 0 1 {name=l134 sig_type=std_logic lab=vss}
T {minimum inverter for the tap switches} 2540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 600 0 0 {name=l136 sig_type=std_logic lab=sig_det}
C {lab_pin.sym} 2520 630 0 1 {name=l137 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 2520 600 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {twice M19} 2540 580 0 0 0.2 0.2 {}
