* Clock delay line, delay against code

.param code=0
.param thi={vdd}

* set the supplies
vvdd vdd 0 {vdd}
vline vddline 0 {vdd}

* bias the tails from one unit device
ibias vdd vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1

* drive the 625 MHz clock from 400 ohm a side with 100 ps edges
vclkp srcp 0 pulse({vdd-0.4} {vdd} 0 100p 100p 700p 1600p)
vclkn srcn 0 pulse({vdd} {vdd-0.4} 0 100p 100p 700p 1600p)
rsrcp srcp ckp 400
rsrcn srcn ckn 400

* set the thermometer code
vth0 th0 0 {code>0 ? thi : 0}
vth1 th1 0 {code>1 ? thi : 0}
vth2 th2 0 {code>2 ? thi : 0}
vth3 th3 0 {code>3 ? thi : 0}
vth4 th4 0 {code>4 ? thi : 0}
vth5 th5 0 {code>5 ? thi : 0}
vth6 th6 0 {code>6 ? thi : 0}
vth7 th7 0 {code>7 ? thi : 0}
vth8 th8 0 {code>8 ? thi : 0}
vth9 th9 0 {code>9 ? thi : 0}
vth10 th10 0 {code>10 ? thi : 0}
vth11 th11 0 {code>11 ? thi : 0}
vth12 th12 0 {code>12 ? thi : 0}
vth13 th13 0 {code>13 ? thi : 0}
vth14 th14 0 {code>14 ? thi : 0}
vth15 th15 0 {code>15 ? thi : 0}
vth16 th16 0 {code>16 ? thi : 0}
vth17 th17 0 {code>17 ? thi : 0}
vth18 th18 0 {code>18 ? thi : 0}
vth19 th19 0 {code>19 ? thi : 0}
vth20 th20 0 {code>20 ? thi : 0}
vth21 th21 0 {code>21 ? thi : 0}
vth22 th22 0 {code>22 ? thi : 0}
vth23 th23 0 {code>23 ? thi : 0}
vth24 th24 0 {code>24 ? thi : 0}
vth25 th25 0 {code>25 ? thi : 0}
vth26 th26 0 {code>26 ? thi : 0}
vth27 th27 0 {code>27 ? thi : 0}
vth28 th28 0 {code>28 ? thi : 0}
vth29 th29 0 {code>29 ? thi : 0}
vth30 th30 0 {code>30 ? thi : 0}

* place the line on its own supply
x1 ckp ckn outp outn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10
+ th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25
+ th26 th27 th28 th29 th30 vbn vddline 0 dly_line

* load with the lane's next stages, dec_pair and the deserialiser's clock converter
vdatap datasp 0 {vdd-0.1}
vdatan datasn 0 {vdd-0.3}
rdatap datasp dp 400
rdatan datasn dn 400
xdec dp dn outp outn d0p d0n d1p d1n vbn vdd 0 dec_pair
xconvck outp outn ckc ckcb vdd 0 cml2cmos

* estimated wire load, 65 um of met2 to dec_pair and xconvck, as in the lane
cwirep outp 0 11.7f
cwiren outn 0 11.7f

.control
set num_threads=1
let ncode = 32
let delay = vector(ncode)
let swing = vector(ncode)
let current = vector(ncode)
let code = 0

* sweep every code
while code < ncode
  alterparam code = $&code
  reset
  tran 10p 6.4n
  let vin = v(ckp) - v(ckn)
  let vout = v(outp) - v(outn)
  meas tran tin when vin=0 rise=3
  meas tran tout when vout=0 rise=1 td=$&tin
  meas tran vmax max vout from=4.8n to=6.4n
  meas tran vmin min vout from=4.8n to=6.4n
  meas tran iline avg i(vline) from=4.8n to=6.4n
  let now_delay = (tout - tin) * 1e12
  let now_swing = (vmax - vmin) * 1e3
  let delay[code] = now_delay
  let swing[code] = now_swing
  let current[code] = -iline * 1e3
  echo "code $&code delay $&now_delay ps swing $&now_swing mVppd"
  destroy all
  let code = code + 1
end

* find the largest step and the monotonic range
let step = delay[1] - delay[0]
let maxstep = step
let minstep = step
let range = 0
let monotonic = 1
let k = 1
while k < ncode
  let step = delay[k] - delay[k - 1]
  if step > maxstep
    let maxstep = step
  end
  if step < minstep
    let minstep = step
  end
  if step <= 0
    let monotonic = 0
  end
  if monotonic > 0
    let range = delay[k] - delay[0]
  end
  let k = k + 1
end

echo "step_ps = $&maxstep"
echo "min_step_ps = $&minstep"
echo "monotonic_range_ps = $&range"
let first_delay = delay[0]
let last_swing = swing[ncode - 1]
let first_current = current[0]
echo "delay_code0_ps = $&first_delay"
echo "swing31_mvppd = $&last_swing"
echo "line_current_ma = $&first_current"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
