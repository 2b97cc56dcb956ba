v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=out}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {CML to CMOS converter} -400 -800 0 0 0.5 0.5 {}
T {Self-biased amplifiers} -400 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MA1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=pga}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -170 0 0 {name=l7 sig_type=std_logic lab=ta}
C {lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair sized to switch on 0.2 V per side} 350 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MA3 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=pga}
C {lab_pin.sym} 20 -370 0 0 {name=l11 sig_type=std_logic lab=pga}
C {lab_pin.sym} 20 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MA4 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=pga}
C {lab_pin.sym} 320 -370 0 0 {name=l15 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {Low-Vt mirror load, so that the diode and the tail gate fit in 1.71 V at the slow cold corner} 350 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=MA5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 130 0 0 0 {name=l18 sig_type=std_logic lab=pga}
C {lab_pin.sym} 170 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail on the mirror gate self-biases the balanced output near the inverter trip point} 200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MB1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=pgb}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 530 0 0 {name=l23 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 500 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 530 0 0 {name=l27 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 500 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MB3 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 20 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MB4 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l34 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 320 330 0 0 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 700 0 0 {name=MB5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 670 0 0 {name=l37 sig_type=std_logic lab=tb}
C {lab_pin.sym} 130 700 0 0 {name=l38 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 170 730 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 700 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Inverters and cross-coupled keeper} 800 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MI1P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l42 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 -370 0 0 {name=l43 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 -400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {P/N of 4.4 evens rise and fall delays against the slow falling mirror output} 850 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MI1N W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l45 sig_type=std_logic lab=a2}
C {lab_pin.sym} 780 -200 0 0 {name=l46 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MI2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 330 0 0 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MI2N W=0.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 500 0 0 {name=l54 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MX1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l58 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 -370 0 0 {name=l59 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 -400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {weak, aligns out with outb} 1250 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MX1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1180 -200 0 0 {name=l62 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 -170 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MX2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l66 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1520 -370 0 0 {name=l67 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1520 -400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MX2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l69 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1480 -200 0 0 {name=l70 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1520 -170 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {Output drivers} 1800 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MO1P W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l74 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 -370 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {60 to 85 ps edges into 30 fF} 1850 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MO1N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 -200 0 0 {name=l78 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 -170 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MO2P W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l82 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1820 330 0 0 {name=l83 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 300 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MO2N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l85 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1780 500 0 0 {name=l86 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1820 530 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l88 sig_type=std_logic lab=vss}
