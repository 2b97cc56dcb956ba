v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -520 0 0 {name=p3 lab=up}
C {opin.sym} -400 -480 0 0 {name=p4 lab=dn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {Three-state phase-frequency detector} -400 -800 0 0 0.5 0.5 {}
T {Flip-flop on ref, set on its rising edge} 0 -550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MIR1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=ckbr}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {light load on the logic's 200 ohm and on div4} 50 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MIR1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 sig_type=std_logic lab=ckbr}
C {lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 -370 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MIR2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=ckbr}
C {lab_pin.sym} 620 -370 0 0 {name=l11 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 620 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives four TG gates and the master's set device} 650 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MIR2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l13 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 880 -400 0 0 {name=l14 sig_type=std_logic lab=ckbr}
C {lab_pin.sym} 920 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MMR1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 1220 -370 0 0 {name=l19 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1220 -400 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {master sets while ck is low and reset is low} 1250 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MMR2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l21 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 -370 0 0 {name=l23 sig_type=std_logic lab=mr}
C {lab_pin.sym} 1520 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MMR3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l25 sig_type=std_logic lab=mr}
C {lab_pin.sym} 1780 -400 0 0 {name=l26 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 -370 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {reset clears the master whatever the clock} 1850 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MMR4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -400 0 0 {name=l30 sig_type=std_logic lab=mr}
C {lab_pin.sym} 2120 -370 0 0 {name=l31 sig_type=std_logic lab=mbr}
C {lab_pin.sym} 2120 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MMR4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l33 sig_type=std_logic lab=mbr}
C {lab_pin.sym} -20 -100 0 0 {name=l34 sig_type=std_logic lab=mr}
C {lab_pin.sym} 20 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MMR5P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l38 sig_type=std_logic lab=mbr}
C {lab_pin.sym} 320 -70 0 0 {name=l39 sig_type=std_logic lab=mr}
C {lab_pin.sym} 320 -100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {long keeper, five times weaker than the set and reset paths} 350 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MMR5N W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l41 sig_type=std_logic lab=mr}
C {lab_pin.sym} 580 -100 0 0 {name=l42 sig_type=std_logic lab=mbr}
C {lab_pin.sym} 620 -70 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MSR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l45 sig_type=std_logic lab=mbr}
C {lab_pin.sym} 880 -100 0 0 {name=l46 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 920 -70 0 0 {name=l47 sig_type=std_logic lab=sr}
C {lab_pin.sym} 920 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {slave follows the master while ck is high, minimum TGs into one NOR input} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MSR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 sig_type=std_logic lab=ckbr}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 sig_type=std_logic lab=mbr}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MSR3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l54 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1520 -70 0 0 {name=l55 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1520 -100 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {NOR with reset gives q, series PMOS at four times the NMOS for equal edges} 1550 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MSR4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l57 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1780 -100 0 0 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 -70 0 0 {name=l59 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1820 -100 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MSR5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l61 sig_type=std_logic lab=qr}
C {lab_pin.sym} 2080 -100 0 0 {name=l62 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2120 -70 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSR6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l65 sig_type=std_logic lab=qr}
C {lab_pin.sym} -20 200 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MSR7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l70 sig_type=std_logic lab=qr}
C {lab_pin.sym} 320 230 0 0 {name=l71 sig_type=std_logic lab=sfr}
C {lab_pin.sym} 320 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSR7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l73 sig_type=std_logic lab=sfr}
C {lab_pin.sym} 580 200 0 0 {name=l74 sig_type=std_logic lab=qr}
C {lab_pin.sym} 620 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSR8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l77 sig_type=std_logic lab=sfr}
C {lab_pin.sym} 880 200 0 0 {name=l78 sig_type=std_logic lab=ckbr}
C {lab_pin.sym} 920 230 0 0 {name=l79 sig_type=std_logic lab=sr}
C {lab_pin.sym} 920 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {slave holds while ck is low} 950 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MSR9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l81 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1180 200 0 0 {name=l82 sig_type=std_logic lab=ckr}
C {lab_pin.sym} 1220 230 0 0 {name=l83 sig_type=std_logic lab=sfr}
C {lab_pin.sym} 1220 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MOR1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l86 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1520 230 0 0 {name=l87 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1520 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MOR1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l89 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1780 200 0 0 {name=l90 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1820 230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MOR2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l94 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 230 0 0 {name=l95 sig_type=std_logic lab=up}
C {lab_pin.sym} 2120 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {drives the pump's gating and its wire} 2150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MOR2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l97 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 500 0 0 {name=l98 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {Flip-flop on fb, same as on ref} 0 1250 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MIF1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l102 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1430 0 0 {name=l103 sig_type=std_logic lab=ckbf}
C {lab_pin.sym} 20 1400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MIF1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l105 sig_type=std_logic lab=ckbf}
C {lab_pin.sym} 280 1400 0 0 {name=l106 sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 1430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MIF2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l110 sig_type=std_logic lab=ckbf}
C {lab_pin.sym} 620 1430 0 0 {name=l111 sig_type=std_logic lab=ckf}
C {lab_pin.sym} 620 1400 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MIF2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l113 sig_type=std_logic lab=ckf}
C {lab_pin.sym} 880 1400 0 0 {name=l114 sig_type=std_logic lab=ckbf}
C {lab_pin.sym} 920 1430 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MMF1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l118 sig_type=std_logic lab=ckf}
C {lab_pin.sym} 1220 1430 0 0 {name=l119 sig_type=std_logic lab=af}
C {lab_pin.sym} 1220 1400 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MMF2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l121 sig_type=std_logic lab=af}
C {lab_pin.sym} 1480 1400 0 0 {name=l122 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 1430 0 0 {name=l123 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1520 1400 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MMF3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l125 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1780 1400 0 0 {name=l126 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 1430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MMF4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1400 0 0 {name=l130 sig_type=std_logic lab=mf}
C {lab_pin.sym} 2120 1430 0 0 {name=l131 sig_type=std_logic lab=mbf}
C {lab_pin.sym} 2120 1400 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MMF4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l133 sig_type=std_logic lab=mbf}
C {lab_pin.sym} -20 1700 0 0 {name=l134 sig_type=std_logic lab=mf}
C {lab_pin.sym} 20 1730 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1700 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MMF5P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1700 0 0 {name=l138 sig_type=std_logic lab=mbf}
C {lab_pin.sym} 320 1730 0 0 {name=l139 sig_type=std_logic lab=mf}
C {lab_pin.sym} 320 1700 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MMF5N W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l141 sig_type=std_logic lab=mf}
C {lab_pin.sym} 580 1700 0 0 {name=l142 sig_type=std_logic lab=mbf}
C {lab_pin.sym} 620 1730 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MSF1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l145 sig_type=std_logic lab=mbf}
C {lab_pin.sym} 880 1700 0 0 {name=l146 sig_type=std_logic lab=ckf}
C {lab_pin.sym} 920 1730 0 0 {name=l147 sig_type=std_logic lab=sf}
C {lab_pin.sym} 920 1700 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1700 0 0 {name=MSF2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l149 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1180 1700 0 0 {name=l150 sig_type=std_logic lab=ckbf}
C {lab_pin.sym} 1220 1730 0 0 {name=l151 sig_type=std_logic lab=mbf}
C {lab_pin.sym} 1220 1700 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=MSF3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1700 0 0 {name=l154 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1520 1730 0 0 {name=l155 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1520 1700 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1700 0 0 {name=MSF4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l157 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1780 1700 0 0 {name=l158 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 1730 0 0 {name=l159 sig_type=std_logic lab=qf}
C {lab_pin.sym} 1820 1700 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=MSF5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 0 {name=l161 sig_type=std_logic lab=qf}
C {lab_pin.sym} 2080 1700 0 0 {name=l162 sig_type=std_logic lab=sf}
C {lab_pin.sym} 2120 1730 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1700 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MSF6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l165 sig_type=std_logic lab=qf}
C {lab_pin.sym} -20 2000 0 0 {name=l166 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 2030 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MSF7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l170 sig_type=std_logic lab=qf}
C {lab_pin.sym} 320 2030 0 0 {name=l171 sig_type=std_logic lab=sff}
C {lab_pin.sym} 320 2000 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MSF7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l173 sig_type=std_logic lab=sff}
C {lab_pin.sym} 580 2000 0 0 {name=l174 sig_type=std_logic lab=qf}
C {lab_pin.sym} 620 2030 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MSF8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l177 sig_type=std_logic lab=sff}
C {lab_pin.sym} 880 2000 0 0 {name=l178 sig_type=std_logic lab=ckbf}
C {lab_pin.sym} 920 2030 0 0 {name=l179 sig_type=std_logic lab=sf}
C {lab_pin.sym} 920 2000 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MSF9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l181 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1180 2000 0 0 {name=l182 sig_type=std_logic lab=ckf}
C {lab_pin.sym} 1220 2030 0 0 {name=l183 sig_type=std_logic lab=sff}
C {lab_pin.sym} 1220 2000 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=MOF1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2000 0 0 {name=l186 sig_type=std_logic lab=qf}
C {lab_pin.sym} 1520 2030 0 0 {name=l187 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1520 2000 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MOF1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l189 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1780 2000 0 0 {name=l190 sig_type=std_logic lab=qf}
C {lab_pin.sym} 1820 2030 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2000 0 0 {name=MOF2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2000 0 0 {name=l194 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 2030 0 0 {name=l195 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 2000 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MOF2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l197 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 2300 0 0 {name=l198 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 2330 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l200 sig_type=std_logic lab=vss}
T {Reset when up and dn are both high, after a delay} 0 3050 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l202 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 3230 0 0 {name=l203 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 3200 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {taken from the outputs, so both have risen before reset starts, equal load on up and dn} 50 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3200 0 0 {name=MR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 3200 0 0 {name=l206 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 3230 0 0 {name=l207 sig_type=std_logic lab=rn}
C {lab_pin.sym} 320 3200 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l209 sig_type=std_logic lab=rn}
C {lab_pin.sym} 580 3200 0 0 {name=l210 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 3230 0 0 {name=l211 sig_type=std_logic lab=rx}
C {lab_pin.sym} 620 3200 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MR4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l213 sig_type=std_logic lab=rx}
C {lab_pin.sym} 880 3200 0 0 {name=l214 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 3230 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MR5P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 3200 0 0 {name=l218 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1220 3230 0 0 {name=l219 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1220 3200 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {reset delay, about 0.3 ns (fast) to 0.5 ns (slow) of up and dn together} 1250 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3200 0 0 {name=MR5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l221 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1480 3200 0 0 {name=l222 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1520 3230 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3200 0 0 {name=MR6P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3200 0 0 {name=l226 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1820 3230 0 0 {name=l227 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 1820 3200 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3200 0 0 {name=MR6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 0 {name=l229 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 2080 3200 0 0 {name=l230 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 2120 3230 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3200 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MR7P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3500 0 0 {name=l234 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 20 3530 0 0 {name=l235 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 3500 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {drives about 7 um of gate in both flip-flops} 50 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3500 0 0 {name=MR7N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3470 0 0 {name=l237 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 3500 0 0 {name=l238 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 320 3530 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3500 0 0 {name=l240 sig_type=std_logic lab=vss}
