v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer replica} -800 -650 0 0 0.5 0.5 {}
C {ipin.sym} -800 0 0 0 {name=p0 lab=ckp}
C {ipin.sym} -800 40 0 0 {name=p1 lab=ckn}
C {opin.sym} -800 80 0 0 {name=p2 lab=clkp}
C {opin.sym} -800 120 0 0 {name=p3 lab=clkn}
C {ipin.sym} -800 160 0 0 {name=p4 lab=vbn}
C {iopin.sym} -800 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 240 0 0 {name=p6 lab=vss}
T {devices and sizes of the decision pair's clock buffer, with its extracted clock wiring as estimated loads} -400 -540 0 0 0.2 0.2 {}
T {clock buffer} -400 -500 0 0 0.2 0.2 {}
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
C {capa.sym} -400 250 0 0 {name=C1 m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 220 0 0 {name=l45 sig_type=std_logic lab=clkp}
C {lab_pin.sym} -400 280 0 0 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load, 25 fF: the drawn pair's clock line to vss, tails and vbn} -380 230 0 0 0.2 0.2 {}
C {capa.sym} -200 250 0 0 {name=C2 m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 220 0 0 {name=l49 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -200 280 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load, 25 fF} -180 230 0 0 0.2 0.2 {}
C {capa.sym} -300 330 1 0 {name=C4 m=1 value=9.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -330 330 0 0 {name=l51 sig_type=std_logic lab=clkp}
C {lab_pin.sym} -270 330 2 0 {name=l52 sig_type=std_logic lab=clkn}
T {estimated wire load, 9.6 fF between the drawn pair's clock lines} -280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 450 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 420 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -300 480 0 0 {name=l54 sig_type=std_logic lab=vss}
T {0.45 pF, holds vbn against tail kickback} -280 430 0 0 0.2 0.2 {}
T {latch clock gates} -400 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 700 0 0 {name=M4 W=8 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 700 0 0 {name=l61 sig_type=std_logic lab=clkp}
C {lab_pin.sym} -380 730 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 700 0 0 {name=l63 sig_type=std_logic lab=vss}
T {eight 8 um gates, as the latches hang on clkp. Source and drain on vss put the edge within 1 ps of the decision pair's at every corner.} -360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=M5 W=8 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 700 0 0 {name=l71 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -180 730 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 700 0 0 {name=l73 sig_type=std_logic lab=vss}
T {same on clkn} -160 760 0 0 0.2 0.2 {}
