v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier offset loop} -200 -560 0 0 0.4 0.4 {}
C {ipin.sym} -200 -480 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 -440 0 0 {name=p2 lab=outn}
C {opin.sym} -200 -400 0 0 {name=p3 lab=fbp}
C {opin.sym} -200 -360 0 0 {name=p4 lab=fbn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -400 0 0 {name=R1 W=0.35 L=270 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 -370 0 0 {name=l2 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 80 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 2 Mohm, a narrow serpentine adds little load to the output} 140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -400 0 0 {name=R2 W=0.35 L=270 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 0 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -370 0 0 {name=l5 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=C1 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l7 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 900 -370 0 0 {name=l8 sig_type=std_logic lab=lpn}
T {2.3 pF across the pair, with R1 and R2 a low-pass at about 17 kHz that the loop lifts to 60 kHz} 940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l9 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wide and near weak inversion for gm, long enough to match} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l13 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 520 -170 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two unit tails of the amplifier, 100 uA} 140 -20 0 0 0.2 0.2 {}
