* div4 from the ring's Q phase through its converter, fastest and slowest ring

.param band=7
.param control={vdd}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* ring bias from the bias block
vbandgap bg 0 1.2
rbg bg vbg 1k
xbias vbg vbn ibup ibref vcm vmid sd_ref vddl 0 bias

* control voltage on a filter node, band through the logic's 200 ohm
vcontrol scontrol 0 {control}
rcontrol scontrol vctrl 10k
ccontrol vctrl 0 1p
vband2 sband2 0 {band > 3.5 ? vdd : 0}
vband1 sband1 0 {band == 2 || band == 3 || band == 6 || band == 7 ? vdd : 0}
vband0 sband0 0 {band == 1 || band == 3 || band == 5 || band == 7 ? vdd : 0}
vrate rate 0 0
rband2 sband2 band2 200
rband1 sband1 band1 200
rband0 sband0 band0 200

x1 vctrl band2 band1 band0 rate ip in qp qn vbn vbg vdd 0 vco

* I loaded with two dly_line input pairs, as in the vco bench
xdi1p di1n ip ti1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xdi1n di1p in ti1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xti1 ti1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
xri1p vddl di1p 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
xri1n vddl di1n 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
xdi2p di2n ip ti2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xdi2n di2p in ti2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xti2 ti2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
xri2p vddl di2p 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
xri2n vddl di2n 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1

* Q through the lane's converter into the device under test, then the detector
xconvq qp qn qc qcb vdd 0 cml2cmos
xdiv qc qcb fb vdd 0 div4
xpfd ref fb up dn vdd 0 pfd
vref ref 0 0
cwup up 0 10f
cwdn dn 0 10f

* estimated wire load, 30 fF a ring output, 20 fF a converter output, 40 fF to the detector
cwip ip 0 30f
cwin in 0 30f
cwqp qp 0 30f
cwqn qn 0 30f
cwqc qc 0 20f
cwqcb qcb 0 20f
cwfb fb 0 40f

* A symmetric ring rests at its balanced point in a noiseless transient, so kick one stage.
.ic v(x1.s0p)={vdd} v(x1.s0n)=0

.control
set num_threads=1
setplot const
let ratio_worst = 0
let freq_in = vector(2)
let freq_out = vector(2)

* fastest ring (band 7 at vdd), then slowest (band 0 at 0 V)
let case = 0
foreach setting fast slow
  if const.case = 1
    alterparam band = 0
    alterparam control = 0
    reset
  end
  if const.case = 0
    tran 2p 80n
  else
    tran 5p 240n
  end
  let half = v(vdd)[0] / 2

  * 8 output periods after 4 of settling, against the converter's own periods
  meas tran tin0 when v(qc)=$&half rise=17
  meas tran tin1 when v(qc)=$&half rise=49
  meas tran tout0 when v(fb)=$&half rise=5
  meas tran tout1 when v(fb)=$&half rise=13
  let period_in = (tin1 - tin0) / 32
  let period_out = (tout1 - tout0) / 8
  let const.freq_in[const.case] = 1e-6 / period_in
  let const.freq_out[const.case] = 1e-6 / period_out

  * every output period must be four input periods
  let k = 5
  while k < 13
    let next = k + 1
    meas tran ta when v(fb)=$&half rise=$&k
    meas tran tb when v(fb)=$&half rise=$&next
    let error = abs((tb - ta) / period_in - 4)
    if error > const.ratio_worst
      let const.ratio_worst = error
    end
    let k = k + 1
  end
  meas tran thigh when v(fb)=$&half fall=1 td=$&tout0
  let duty = 100 * (thigh - tout0) / period_out
  let mhz_in = const.freq_in[const.case]
  let mhz_out = const.freq_out[const.case]
  echo "$setting ring: converter $&mhz_in MHz, div4 $&mhz_out MHz, duty $&duty %"
  set name = div4_{$setting}_duty_pct
  echo "$name = $&duty"
  setplot const
  destroy all
  let case = case + 1
end

let ratio_fast = freq_in[0] / freq_out[0]
let ratio_slow = freq_in[1] / freq_out[1]
let fin_fast = freq_in[0]
let fin_slow = freq_in[1]
echo "fast_in_mhz = $&fin_fast"
echo "fast_ratio = $&ratio_fast"
echo "slow_in_mhz = $&fin_slow"
echo "slow_ratio = $&ratio_slow"
echo "period_error_max = $&ratio_worst"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
