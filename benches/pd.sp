* pd with the data pump, static phase error and gain over one UI of clock phase

.param phase=0

vdd vdd 0 {vdd}

* PRBS7 (x^7 + x^6 + 1, seed all ones) at 1.25 Gb/s, bit edges at 0.4 ns + k * 0.8 ns, 100 ps edges
vbit bit 0 pwl(
+ 0n 1 1.15n 1 1.25n 0 5.95n 0 6.05n 1 6.75n 1 6.85n 0 10.75n 0 10.85n 1 12.35n 1 12.45n 0
+ 15.55n 0 15.65n 1 16.35n 1 16.45n 0 17.15n 0 17.25n 1 17.95n 1 18.05n 0 20.35n 0 20.45n 1
+ 23.55n 1 23.65n 0 25.15n 0 25.25n 1 25.95n 1 26.05n 0 28.35n 0 28.45n 1 29.15n 1 29.25n 0
+ 29.95n 0 30.05n 1 31.55n 1 31.65n 0 33.15n 0 33.25n 1 35.55n 1 35.65n 0 36.35n 0 36.45n 1
+ 37.15n 1 37.25n 0 37.95n 0 38.05n 1 38.75n 1 38.85n 0 40.35n 0 40.45n 1 44.35n 1 44.45n 0
+ 45.15n 0 45.25n 1 45.95n 1 46.05n 0 49.15n 0 49.25n 1 51.55n 1 51.65n 0 53.95n 0 54.05n 1
+ 54.75n 1 54.85n 0 56.35n 0 56.45n 1 57.15n 1 57.25n 0 58.75n 0 58.85n 1 60.35n 1 60.45n 0
+ 61.15n 0 61.25n 1 62.75n 1 62.85n 0 63.55n 0 63.65n 1 64.35n 1 64.45n 0 65.15n 0 65.25n 1
+ 66.75n 1 66.85n 0 67.55n 0 67.65n 1 70.75n 1 70.85n 0 71.55n 0 71.65n 1 73.15n 1 73.25n 0
+ 75.55n 0 75.65n 1 77.15n 1 77.25n 0 77.95n 0 78.05n 1 78.75n 1 78.85n 0 80.35n 0 80.45n 1
+ 81.15n 1 81.25n 0 81.95n 0 82.05n 1 84.35n 1 84.45n 0 85.15n 0 85.25n 1 87.55n 1 87.65n 0
+ 89.15n 0 89.25n 1 90.75n 1 90.85n 0 92.35n 0 92.45n 1 93.15n 1 93.25n 0 93.95n 0 94.05n 1
+ 94.75n 1 94.85n 0 95.55n 0 95.65n 1 96.35n 1 96.45n 0 97.15n 0 97.25n 1 102.75n 1
+ 102.85n 0 107.55n 0 107.65n 1 108.35n 1 108.45n 0)

* CML data, 0.8 Vppd around vdd - 0.2 V, 400 ohm per side
bdp sdp 0 v = {vdd} - 0.4 + 0.4 * v(bit)
bdn sdn 0 v = {vdd} - 0.4 * v(bit)
rdp sdp dinp 400
rdn sdn dinn 400
xdata dinp dinn d db vdd 0 cml2cmos

* 625 MHz CML clock, edges at the bit centres plus phase
vcp sckp 0 pulse({vdd-0.4} {vdd} {0.75n + phase * 1p} 100p 100p 700p 1600p)
vcn sckn 0 pulse({vdd} {vdd-0.4} {0.75n + phase * 1p} 100p 100p 700p 1600p)
rcp sckp ckinp 400
rcn sckn ckinn 400
xclock ckinp ckinn ck ckb vdd 0 cml2cmos

* device under test into an enabled data pump
x1 d ck ckb err ref vdd 0 pd
xpump err ref vdd vctrl ibup vdd 0 cp
iup ibup 0 10u

* vctrl held at mid range, its source is the ammeter
vhold vctrl 0 0.9

* estimated wire loads as in the lane, 110 um of met2 from the data converter (its complement
* routed beside it as a dummy) and 40 um from the clock converter
cwd d 0 20f
cwdb db 0 20f
cwck ck 0 7.2f
cwckb ckb 0 7.2f

* pulse widths above half supply
berr errh 0 v = 0.5 + 0.5 * tanh(50 * (v(err) - {vdd} / 2))
bref refh 0 v = 0.5 + 0.5 * tanh(50 * (v(ref) - {vdd} / 2))

.control
set num_threads=1

* one PRBS7 period after 9 bits of settling
let tstart = 7.2e-9
let tstop = 108.8e-9

* sweep the clock phase over one UI, away from the ambiguous edge at 400 ps
setplot const
let phases = vector(8) * 100 - 350
let inet = vector(8)
let ewidth = vector(8)
let rwidth = vector(8)
let k = 0
foreach p -350 -250 -150 -50 50 150 250 350
  alterparam phase = $p
  reset
  tran 10p 108.8n
  meas tran iavg avg i(vhold) from=$&const.tstart to=$&const.tstop
  let const.inet[const.k] = 1e6 * iavg
  echo "phase $p ps: net pump current $&iavg A"
  * average each width over the 64 transitions of a period
  meas tran ehigh avg v(errh) from=$&const.tstart to=$&const.tstop
  meas tran rhigh avg v(refh) from=$&const.tstart to=$&const.tstop
  let const.ewidth[const.k] = ehigh * 101.6e3 / 64
  let const.rwidth[const.k] = rhigh * 101.6e3 / 64
  let const.k = const.k + 1
end
setplot const

* find the rising zero crossing, its slope, and the widths at the centre phase
let zero_phase = 1e9
let gain = 0
let i = 0
while i < 7
  if inet[i] <= 0 & inet[i + 1] > 0
    let slope = (inet[i + 1] - inet[i]) / 100
    let zero_phase = phases[i] - inet[i] / slope
    let gain = slope * 800
  end
  let i = i + 1
end
let err_width = 0.5 * (ewidth[3] + ewidth[4])
let ref_width = 0.5 * (rwidth[3] + rwidth[4])

echo "zero_phase_ps = $&zero_phase"
echo "gain_ua_per_ui = $&gain"
echo "err_width_ps = $&err_width"
echo "ref_width_ps = $&ref_width"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
