* hilock behavioural blocks
* Stand-ins with the ports of the transistor cells, used only to test the lane bench machinery.

.subckt bias vbg vbn ibup ibdn vcm vmid vdd vss
vvbn vbn vss 0.7
iup ibup vss 10u
idn vdd ibdn 5u
rup vdd ibup 100k
rdn ibdn vss 100k
vvcm vcm vss 1.3
vvmid vmid vss 0.9
.ends bias

.subckt rx_term padp padn vcm vss
rp padp vcm 50
rn padn vcm 50
.ends rx_term

.subckt la_stage inp inn outp outn vbn vdd vss
bp op vss v = v(vdd) - 0.2 + 0.2*tanh(3*(v(inp) - v(inn))/0.2)
bn on vss v = v(vdd) - 0.2 - 0.2*tanh(3*(v(inp) - v(inn))/0.2)
rp op outp 400
rn on outn 400
cp outp vss 150f
cn outn vss 150f
.ends la_stage

.subckt cml2cmos inp inn out outb vdd vss
bo o vss v = v(vdd)*(0.5 + 0.5*tanh(30*(v(inp) - v(inn))))
bb ob vss v = v(vdd)*(0.5 - 0.5*tanh(30*(v(inp) - v(inn))))
ro o out 200
rb ob outb 200
co out vss 50f
cb outb vss 50f
.ends cml2cmos

.subckt dec_pair dp dn ckp ckn d0p d0n d1p d1n vbn vdd vss
bd dd vss v = v(dp) - v(dn)
bc cc vss v = v(ckp) - v(ckn)
aad [dd cc] [dig ckr] adc0
.model adc0 adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
ainv ckr ckf inv0
.model inv0 d_inverter(rise_delay=1p fall_delay=1p)
aff10 dig ckr nul nul q10 nq10 dff0
aff20 q10 ckr nul nul q20 nq20 dff0
aff11 dig ckf nul nul q11 nq11 dff0
aff21 q11 ckf nul nul q21 nq21 dff0
.model dff0 d_dff(clk_delay=20p set_delay=1p reset_delay=1p)
ada [q20 nq20 q21 nq21] [a0p a0n a1p a1n] dac0
.model dac0 dac_bridge(out_low=1.4 out_high=1.8 t_rise=40p t_fall=40p)
r0p a0p d0p 100
r0n a0n d0n 100
r1p a1p d1p 100
r1n a1n d1n 100
c0p d0p vss 50f
c0n d0n vss 50f
c1p d1p vss 50f
c1n d1n vss 50f
.ends dec_pair

.subckt dly_line ckp ckn outp outn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 vbn vdd vss
* Fixed 300 ps: a transmission line cannot follow the code
tp ckp vss ip vss z0=400 td=300p
tn ckn vss in vss z0=400 td=300p
rp ip outp 400
rn in outn 400
.ends dly_line

.subckt vco vctrl band1 band0 ip in qp qn vbn vdd vss
* Phase deviation from 625 MHz integrated on a 1 F capacitor, in cycles
bdev 0 ph i = 160e6*(v(vctrl) - 0.9)
cph ph 0 1
bip ip vss v = v(vdd) - 0.2 + 0.2*tanh(5*sin(6.283185307*(625e6*time + v(ph))))
bin in vss v = v(vdd) - 0.2 - 0.2*tanh(5*sin(6.283185307*(625e6*time + v(ph))))
bqp qp vss v = v(vdd) - 0.2 + 0.2*tanh(5*cos(6.283185307*(625e6*time + v(ph))))
bqn qn vss v = v(vdd) - 0.2 - 0.2*tanh(5*cos(6.283185307*(625e6*time + v(ph))))
.ends vco

.subckt pd d ck ckb err ref vdd vss
aad [d ck] [dd cd] adc1
.model adc1 adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
ainv cd cdb inv1
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
al1 dd cd nul nul y1 ny1 lat1
al2 dd cdb nul nul y2 ny2 lat1
al3 y1 cdb nul nul x1 nx1 lat1
al4 y2 cd nul nul x2 nx2 lat1
.model lat1 d_dlatch(data_delay=30p enable_delay=30p set_delay=1p reset_delay=1p)
axe [y1 y2] e xor1
axr [x1 x2] r xor1
.model xor1 d_xor(rise_delay=10p fall_delay=10p)
ada [e r] [err ref] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pd

.subckt cp up dn en vctrl ibup ibdn vdd vss
bcp vss vctrl i = (v(en) > 0.9 ? 1 : 0)*(10u*(v(up) > 0.9 ? 1 : 0) - 5u*(v(dn) > 0.9 ? 1 : 0))
.ends cp

.subckt lpf vctrl preset vmid vss
r1 vctrl vc1 8.2k
c1 vc1 vss 200p
c2 vctrl vss 0.5p
spre vctrl vmid preset vss swpre
.model swpre sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
.ends lpf

.subckt deser d0 d1 ck ckb byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 byte_clk vdd vss
aad [d0 d1 ck] [dd0 dd1 cr] adc2
.model adc2 adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
ainv cr cf inv2
.model inv2 d_inverter(rise_delay=1p fall_delay=1p)
* capture each phase on the edge opposite its launch
ac0 dd0 cf nul nul e0 ne0 dff2
ac1 dd1 cr nul nul e1 ne1 dff2
* shift registers, newest bit first
as01 e0 cr nul nul s01 ns01 dff2
as02 s01 cr nul nul s02 ns02 dff2
as03 s02 cr nul nul s03 ns03 dff2
as11 e1 cr nul nul s11 ns11 dff2
as12 s11 cr nul nul s12 ns12 dff2
as13 s12 cr nul nul s13 ns13 dff2
as10 e1d cr nul nul s10 ns10 dff2
ab0 e1 cf nul nul e1d ne1d dff2
* divide by 4
adv1 nq2 cr nul nul q1 nq1 dff2
adv2 q1 cr nul nul q2 nq2 dff2
* byte register on the byte clock
ar0 s03 q2 nul nul b0 nb0 dff2
ar1 s13 q2 nul nul b1 nb1 dff2
ar2 s02 q2 nul nul b2 nb2 dff2
ar3 s12 q2 nul nul b3 nb3 dff2
ar4 s01 q2 nul nul b4 nb4 dff2
ar5 s11 q2 nul nul b5 nb5 dff2
ar6 e0 q2 nul nul b6 nb6 dff2
ar7 s10 q2 nul nul b7 nb7 dff2
.model dff2 d_dff(clk_delay=30p set_delay=1p reset_delay=1p)
ada [b0 b1 b2 b3 b4 b5 b6 b7 q2] [byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 byte_clk] dac2
.model dac2 dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends deser
