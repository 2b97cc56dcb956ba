* lpf element values from its admittance, and preset settling

* filter seen from vctrl through an ac source, preset off
vac vac 0 dc 0.9 ac 1
vpre1 pre1 0 0
vmid1 mid1 0 {vdd/2}
x1 vac pre1 mid1 vdd 0 lpf

* preset from power-up, C1 empty, vmid through 200 ohm of bias output
vpre2 spre2 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
rpre2 spre2 pre2 100
vmid2 smid2 0 {vdd/2}
rmid2 smid2 mid2 200
x2 vc2 pre2 mid2 vdd 0 lpf
.ic v(vc2)=0 v(x2.vz)=0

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

* preset held for 200 ns
tran 100p 201n
meas tran verr find v(vc2) at=201n
meas tran vmid find v(mid2) at=201n
let preset_mv = 1e3 * abs(verr - vmid)

echo "preset_mv = $&preset_mv"
.endc

.end
