* hilock receive lane

.subckt rx_lane padp padn vbg ref_clk band1 band0 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ preset ref_en data_en byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 byte_clk vdd vss

* bias and termination
xbias vbg vbn ibup ibdn ibref vcm vmid vdd vss bias
xterm padp padn vcm vss rx_term

* data path
xla padp padn dp dn vbn vdd vss la
xdec dp dn ckdp ckdn d0p d0n d1p d1n vbn vdd vss dec_pair
xconv0 d0p d0n d0 d0b vdd vss cml2cmos
xconv1 d1p d1n d1 d1b vdd vss cml2cmos
xconvck ckdp ckdn ckc ckcb vdd vss cml2cmos
xdeser d0 d1 ckc ckcb byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 byte_clk vdd vss deser

* oscillator and clock paths
xvco vctrl band1 band0 ip in qp qn vbn vdd vss vco
xdlydec ip in ckdp ckdn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ vbn vdd vss dly_line
* Fixed count of the detector's line: 19 of 31 loads switched in. At the typical corner
* the detector then holds the decision latches' clock at the eye centre of FF1's input with
* the decision line at code 16 (lane bench, schematic).
xdlypd ip in ckfp ckfn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss
+ vbn vdd vss dly_line
xconvpd ckfp ckfn ckpd ckpdb vdd vss cml2cmos

* Q through its converter to div4
xconvq qp qn qc qcb vdd vss cml2cmos
xdiv4 qc qcb fbclk vdd vss div4

* data loop
xconvd dp dn dc dcb vdd vss cml2cmos
xpd dc ckpd ckpdb err ref vdd vss pd
xcp err ref data_en vctrl ibup ibdn vdd vss cp
xlpf vctrl preset vmid vdd vss lpf

* reference loop
xpfd ref_clk fbclk refup refdn vdd vss pfd
xcpref refup refdn ref_en vctrl ibref vdd vss cp_ref
* estimated wire load: ref_clk from the logic and fbclk from the ring to the detector, 40 fF each
cwref_clk ref_clk vss 40f
cwfbclk fbclk vss 40f
* estimated wire load: detector to reference pump, 10 fF each
cwrefup refup vss 10f
cwrefdn refdn vss 10f
.ends rx_lane
