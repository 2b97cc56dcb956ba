v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=preset}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vmid}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {Loop filter with preset} -400 -800 0 0 0.5 0.5 {}
T {Filter} 0 -650 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1 W=1.41 L=34.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=vz}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {8.2 kohm with heads, zero at 97 kHz on 200 pF} 50 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=110 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l4 sig_type=std_logic lab=vz}
C {lab_pin.sym} 0 -70 0 0 {name=l5 sig_type=std_logic lab=vss}
T {110 plates of 30 x 30 um, the largest the kit draws, 200 pF with the bottom plate on vss} 50 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 -70 0 0 {name=l7 sig_type=std_logic lab=vss}
T {0.5 pF, keeps its pole above 30 MHz} 450 -150 0 0 0.2 0.2 {}
T {Preset to vmid} 900 -650 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MS1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 880 -100 0 0 {name=l9 sig_type=std_logic lab=preset}
C {lab_pin.sym} 920 -70 0 0 {name=l10 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 920 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {about 0.4 kohm on, holds vctrl at vmid} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MS2 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l12 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 880 -400 0 0 {name=l13 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 920 -370 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 -400 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l17 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1320 -370 0 0 {name=l18 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1320 -400 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MS4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l20 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1280 -100 0 0 {name=l21 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1320 -70 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MS5 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l24 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1680 -100 0 0 {name=l25 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1720 -70 0 0 {name=l26 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1720 -100 0 0 {name=l27 sig_type=std_logic lab=vss}
T {charges C1 directly, because R1 C1 alone is 1.6 us and would need 8 us to settle within 5 mV} 1750 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MS6 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l28 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1680 -400 0 0 {name=l29 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1720 -370 0 0 {name=l30 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1720 -400 0 0 {name=l31 sig_type=std_logic lab=vdd}
