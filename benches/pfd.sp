* pfd with the reference pump, net charge against small phase differences

.param phase=0

vdd vdd 0 {vdd}

* 156.25 MHz reference and feedback, 100 ps edges, 200 ohm logic outputs, fb later by phase
vref sref 0 pulse(0 {vdd} 1n 100p 100p 3.1n 6.4n)
vfb sfb 0 pulse(0 {vdd} {1n + phase * 1p} 100p 100p 3.1n 6.4n)
rref sref ref 200
rfb sfb fb 200

* device under test into an enabled reference pump
x1 ref fb up dn vdd 0 pfd
xpump up dn vdd vctrl ibref vdd 0 cp_ref

* estimated wire load, pfd to pump
cwup up 0 10f
cwdn dn 0 10f

* pump bias from the bias block, with the data pump's diodes on it
vbandgap bg 0 1.2
rbg bg vbg 1k
xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias
xdata 0 0 0 vdata ibup vdd 0 cp
vdata vdata 0 0.9

* vctrl held at mid range, its source is the ammeter
vhold vctrl 0 0.9

.control
set num_threads=1

* three periods of settling, four measured
let tstart = 20.2e-9
let tstop = 45.8e-9
let period = 6.4e-9

* net charge a period at each phase, fb later than ref for positive phases
setplot const
compose phases values -20 -10 -5 -2 0 2 5 10 20
let charge = vector(9)
let upwidth = 0
let dnwidth = 0
let k = 0
foreach p -20 -10 -5 -2 0 2 5 10 20
  alterparam phase = $p
  reset
  tran 1p 45.8n 0 5p
  meas tran iavg avg i(vhold) from=$&const.tstart to=$&const.tstop
  let charge_now = 1e15 * iavg * const.period
  let const.charge[const.k] = charge_now
  echo "phase $p ps: net charge $&charge_now fC a period"
  if const.k = 4
    let half = v(vdd)[0] / 2
    meas tran uprise when v(up)=$&half rise=4
    meas tran upfall when v(up)=$&half fall=1 td=$&uprise
    meas tran dnrise when v(dn)=$&half rise=4
    meas tran dnfall when v(dn)=$&half fall=1 td=$&dnrise
    let const.upwidth = 1e12 * (upfall - uprise)
    let const.dnwidth = 1e12 * (dnfall - dnrise)
  end
  let const.k = const.k + 1
end
setplot const

* slopes near zero and further out, in uA (fC/ns)
let gain_small = 1e3 * (charge[5] - charge[3]) / 4
let gain_mid = 1e3 * (charge[6] - charge[2]) / 10
let gain_large = 1e3 * (charge[8] - charge[0]) / 40
let ratio = gain_small / gain_large
let offset = -1e3 * charge[4] / gain_large

* the charge must rise at every step
let monotonic = 1
let i = 0
while i < 8
  if charge[i + 1] <= charge[i]
    let monotonic = 0
  end
  let i = i + 1
end

echo "gain_2ps_ua = $&gain_small"
echo "gain_5ps_ua = $&gain_mid"
echo "gain_20ps_ua = $&gain_large"
echo "small_gain_ratio = $&ratio"
echo "monotonic = $&monotonic"
echo "zero_offset_ps = $&offset"
echo "up_width_ps = $&upwidth"
echo "dn_width_ps = $&dnwidth"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
