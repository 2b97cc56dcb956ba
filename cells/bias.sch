v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lane bias} -200 -760 0 0 0.4 0.4 {}
C {ipin.sym} -200 -680 0 0 {name=p1 lab=vbg}
C {opin.sym} -200 -640 0 0 {name=p2 lab=vbn}
C {iopin.sym} -200 -600 0 0 {name=p3 lab=ibup}
C {iopin.sym} -200 -520 0 0 {name=p5 lab=ibref}
C {opin.sym} -200 -480 0 0 {name=p6 lab=vcm}
C {opin.sym} -200 -440 0 0 {name=p7 lab=vmid}
C {iopin.sym} -200 -420 0 0 {name=p10 lab=sd_ref}
C {iopin.sym} -200 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -600 0 0 {name=R1 W=0.69 L=105.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -630 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -570 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 -600 0 0 {name=l11 sig_type=std_logic lab=vss}
T {OTA tail fed from vdd, so the loop has no zero-current state} 140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 -400 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 -370 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 -400 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -370 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {about 20 uA} 540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l20 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=vr}
C {lab_pin.sym} 520 -170 0 1 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 -200 0 0 {name=l25 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 920 -170 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 30 0 1 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M6 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l37 sig_type=std_logic lab=gate}
T {dominant pole of the loop} 1340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M7 W=2 L=1 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 230 0 1 {name=l40 sig_type=std_logic lab=vr}
C {lab_pin.sym} 120 200 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {low-Vt, a standard PMOS needs 1.25 V of Vsg here} 140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=R2 W=0.69 L=49.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l42 sig_type=std_logic lab=vr}
C {lab_pin.sym} 100 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {24 kohm, 1.2 V / 24 kohm = 50 uA} 140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M8 W=2 L=1 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 230 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {its higher Vds makes a unit tail at 0.6 V carry 50 uA} 540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 400 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {unit tail device} 540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=M10 W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l56 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1320 230 0 1 {name=l57 sig_type=std_logic lab=up}
C {lab_pin.sym} 1320 200 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {10 uA} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M11 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l59 sig_type=std_logic lab=up}
C {lab_pin.sym} 1280 400 0 0 {name=l60 sig_type=std_logic lab=up}
C {lab_pin.sym} 1320 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M12 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l63 sig_type=std_logic lab=ibup}
C {lab_pin.sym} 1680 400 0 0 {name=l64 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {sinks 10 uA} 1740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=M14 W=2 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l72 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 230 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 200 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {10 uA} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R3 W=0.69 L=278.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 0 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2100 430 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 400 0 0 {name=l77 sig_type=std_logic lab=vss}
T {130 kohm, 1.3 V whatever the supply} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2500 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 200 0 0 {name=R4 W=0.69 L=126.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 170 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 230 0 0 {name=l81 sig_type=std_logic lab=vmidr}
C {lab_pin.sym} 2880 200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {60 kohm each} 2940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 400 0 0 {name=R5 W=0.69 L=126.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 370 0 0 {name=l83 sig_type=std_logic lab=vmidr}
C {lab_pin.sym} 2900 430 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 400 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 400 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l86 sig_type=std_logic lab=vmidr}
C {lab_pin.sym} 3300 430 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M15 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l88 sig_type=std_logic lab=ibref}
C {lab_pin.sym} 1680 700 0 0 {name=l89 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 730 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 700 0 1 {name=l91 sig_type=std_logic lab=vss}
T {sinks 10 uA for the reference pump, same device as M12} 1740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=M21 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l114 sig_type=std_logic lab=sd_ref}
C {lab_pin.sym} 1680 1000 0 0 {name=l115 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 1030 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1000 0 1 {name=l117 sig_type=std_logic lab=vss}
T {sinks 10 uA through the signal detect's threshold string, so its threshold is a poly ratio times vbg} 1740 980 0 0 0.2 0.2 {}
T {vmid buffer} 2900 560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 800 0 0 {name=M16 W=4 L=1 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l92 sig_type=std_logic lab=va}
C {lab_pin.sym} 2880 800 0 0 {name=l93 sig_type=std_logic lab=vmidr}
C {lab_pin.sym} 2920 830 0 1 {name=l94 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2920 800 0 1 {name=l95 sig_type=std_logic lab=vss}
T {low-Vt pair keeps the tail in saturation with the output at 0 V} 2940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 800 0 0 {name=M17 W=4 L=1 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l96 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3280 800 0 0 {name=l97 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3320 830 0 1 {name=l98 sig_type=std_logic lab=vt}
C {lab_pin.sym} 3320 800 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 600 0 0 {name=M18 W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 570 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 600 0 0 {name=l101 sig_type=std_logic lab=va}
C {lab_pin.sym} 2920 630 0 1 {name=l102 sig_type=std_logic lab=va}
C {lab_pin.sym} 2920 600 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 600 0 0 {name=M19 W=4 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 600 0 0 {name=l105 sig_type=std_logic lab=va}
C {lab_pin.sym} 3320 630 0 1 {name=l106 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3320 600 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {low-Vt mirror load, a standard PMOS would need most of the supply at 50 uA} 3340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1000 0 0 {name=M20 W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 970 0 1 {name=l108 sig_type=std_logic lab=vt}
C {lab_pin.sym} 3080 1000 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3120 1030 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1000 0 1 {name=l111 sig_type=std_logic lab=vss}
T {two unit tails, 100 uA, slews C1 at 0.5 V/us during a preset} 3140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 800 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 770 0 0 {name=l112 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3700 830 0 0 {name=l113 sig_type=std_logic lab=vss}
T {load-compensated, 0.8 pF holds the phase margin with the preset switches off} 3740 780 0 0 0.2 0.2 {}
