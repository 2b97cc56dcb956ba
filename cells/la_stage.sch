v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML limiting stage} -200 -560 0 0 0.4 0.4 {}
C {ipin.sym} -200 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -440 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -400 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -400 0 0 {name=R1 W=2.85 L=5.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -370 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {about 730 ohm, 0.4 V swing at 500 uA} 140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=R2 W=2.85 L=5.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -370 0 0 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -400 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M1 W=28 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 -200 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -170 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {low-Vt pair keeps its gain with the source near 0.6 V} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M2 W=28 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -200 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -170 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M3 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 -200 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 -170 0 1 {name=l24 sig_type=std_logic lab=cross}
C {lab_pin.sym} 920 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
T {weak cross pair adds about 1 dB a stage, no hysteresis} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M4 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 -200 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 -170 0 1 {name=l28 sig_type=std_logic lab=cross}
C {lab_pin.sym} 1320 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M5 W=2 L=0.5 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 30 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {9 unit tails, 450 uA} 140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l34 sig_type=std_logic lab=cross}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {one unit tail, 50 uA} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 230 0 0 {name=l39 sig_type=std_logic lab=vss}
T {keeps tail kickback off the shared vbn} 140 180 0 0 0.2 0.2 {}
C {capa.sym} 500 200 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 170 0 0 {name=l40 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 230 0 0 {name=l41 sig_type=std_logic lab=vss}
T {estimated wire load} 540 180 0 0 0.2 0.2 {}
C {capa.sym} 900 200 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 170 0 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 230 0 0 {name=l43 sig_type=std_logic lab=vss}
T {estimated wire load} 940 180 0 0 0.2 0.2 {}
