v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=ckb}
C {opin.sym} -400 -520 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {Divide by 4 of the Q phase} -400 -800 0 0 0.5 0.5 {}
T {Clock buffers} 0 -550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MC1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {each converter output sees one equal inverter, 4 TG gates and wire behind it} 50 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MC1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 -370 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MC2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -370 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MC2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 880 -400 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Two-stage Johnson counter, no reset needed because all four states lie in the count cycle} 0 50 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MF01 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=m0}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=outi}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {dynamic TG flip-flops as in the deserialiser's divider, minimum TGs and 0.42/0.84 inverters divide 1.1 GHz at the fast corner} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MF02 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=outi}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 230 0 0 {name=l23 sig_type=std_logic lab=m0}
C {lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MF03P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=m0}
C {lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MF03N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=m0}
C {lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MF04 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 230 0 0 {name=l35 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 1220 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MF05 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l37 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 1480 200 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 230 0 0 {name=l39 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1520 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MF06P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l42 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1820 230 0 0 {name=l43 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1820 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MF06N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2120 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MF11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=q0}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MF12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 sig_type=std_logic lab=q0}
C {lab_pin.sym} 280 500 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 530 0 0 {name=l55 sig_type=std_logic lab=m1}
C {lab_pin.sym} 320 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MF13P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l58 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 530 0 0 {name=l59 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 620 500 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MF13N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 880 500 0 0 {name=l62 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 530 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MF14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 500 0 0 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 530 0 0 {name=l67 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1220 500 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MF15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1480 500 0 0 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 530 0 0 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1520 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MF16P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l74 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1820 530 0 0 {name=l75 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1820 500 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MF16N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l77 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2080 500 0 0 {name=l78 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2120 530 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Output} 0 850 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MO1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1030 0 0 {name=l83 sig_type=std_logic lab=outi}
C {lab_pin.sym} 20 1000 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {also the counter's inverted feedback} 50 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MO1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l85 sig_type=std_logic lab=outi}
C {lab_pin.sym} 280 1000 0 0 {name=l86 sig_type=std_logic lab=q1}
C {lab_pin.sym} 320 1030 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MO2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l90 sig_type=std_logic lab=outi}
C {lab_pin.sym} 620 1030 0 0 {name=l91 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {drives the detector's input and its wire} 650 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MO2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 1000 0 0 {name=l94 sig_type=std_logic lab=outi}
C {lab_pin.sym} 920 1030 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l96 sig_type=std_logic lab=vss}
