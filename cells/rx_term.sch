v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input termination} -200 -360 0 0 0.4 0.4 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=padp}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=padn}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=R1 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 100 -230 0 0 {name=l5 sig_type=std_logic lab=padp}
C {lab_pin.sym} 100 -170 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80 -200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {50.0 ohm with heads at tt, four wide legs keep the heads small} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R2 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 500 -230 0 0 {name=l8 sig_type=std_logic lab=padn}
C {lab_pin.sym} 500 -170 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 -200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {about 3.7 pF, centre tap is an AC ground} 140 -20 0 0 0.2 0.2 {}
