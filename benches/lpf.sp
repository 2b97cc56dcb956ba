* lpf element values from its admittance, and preset settling

* filter seen from vctrl through an ac source, preset off
vac vac 0 dc 0.9 ac 1
vpre1 pre1 0 0
vmid1 mid1 0 {vdd/2}
x1 vac pre1 mid1 vdd 0 lpf

* preset from an empty C1, vmid from the bias block, preset through the logic's 200 ohm
vpre2 spre2 0 pwl(0 0 0.2u 0 0.2001u {vdd})
rpre2 spre2 pre2 200
vbandgap bg 0 1.2
rbg bg vbg 1k
xbias vbg vbn ibup ibref vcm mid2 sd_ref vdd 0 bias
x2 vc2 pre2 mid2 vdd 0 lpf
.ic v(vc2)=0 v(x2.vz)=0

* the pumps' diodes on the bias block, pumps disabled
xdata 0 0 0 vc2 ibup vdd 0 cp
xref 0 0 0 vc2 ibref vdd 0 cp_ref

* the ring's control input on vctrl, copied from the vco: native follower, resistor, diode and mirror
xm1 vdd vc2 vsrc 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 m=1
xr1 vi vsrc 0 sky130_fd_pr__res_high_po W=0.35 L=39 mult=1 m=1
xm2 vi vi 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 m=1
xm3 pref vi 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 m=1
xm5 pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2

* estimated wire load on vctrl and vmid
cwvc vc2 0 100f
cwmid mid2 0 100f

vdd vdd 0 {vdd}

.control
set num_threads=1

* admittance at 1 kHz and 100 MHz
ac dec 1 1k 100meg
let y = -i(vac)
let w = 2 * pi * frequency
let c2 = imag(y[5]) / w[5]
let zhigh = 1 / (y[5] - j(w[5] * c2))
let zlow = 1 / (y[0] - j(w[0] * c2))
let r = real(zhigh)
let c1 = -1 / (w[0] * imag(zlow))
let r_kohm = 1e-3 * r
let c1_pf = 1e12 * c1
let c2_pf = 1e12 * c2
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

* preset asserted at 0.2 us, held 12 us
tran 10n 12.2u 0 10n
meas tran vfinal find v(mid2) at=12.2u
let error = abs(v(x2.vz) - vfinal)
let errorvc = abs(v(vc2) - vfinal)
meas tran settle_z when error=5m fall=last
meas tran settle_vc when errorvc=5m fall=last
meas tran error8 find error at=8.2u
meas tran tail20 when error=20m fall=last
let settle = settle_z
if settle_vc > settle_z
  let settle = settle_vc
end
let preset_us = 1e6 * (settle - 0.2e-6)
let preset_mv = 1e3 * error8

* resistance of the preset path from the exponential tail on C1, after the buffer has stopped slewing
let tau = (settle_z - tail20) / ln(4)
let preset_r_kohm = 1e-3 * tau / ac1.c1
echo "vmid_v = $&vfinal"
echo "preset_us = $&preset_us"
echo "preset_mv = $&preset_mv"
echo "preset_r_kohm = $&preset_r_kohm"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
