vco bench: frequency against vctrl in every band, lane loads

* supply and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* The bias block forces vbg across a res_high_po, so the reference follows the poly corner.
* Copy that current into the unit diode to give the ring the lane's bias at every corner.
vref refp 0 1.2
xref refp refm 0 sky130_fd_pr__res_high_po W=0.35 L=23.15 mult=1 m=1
vrefsense refm 0 0
fref vddl vbn vrefsense 1
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1

* control voltage on a filter node
vsweep sweep 0 0.9
rfilter sweep vctrl 10k
cfilter vctrl 0 1p

* band select
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vrate rate 0 0
vbandgap vbg 0 1.2

x1 vctrl band2 band1 band0 rate ip in qp qn vbn vbg vdd 0 vco

* the lane's next stages: both delay lines on I, the Q converter on Q
xdlydec ip in ckdp ckdn vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vddl 0 dly_line
xdlypd ip in ckfp ckfn vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vddl 0 dly_line
xconvq qp qn qc qcb vddl 0 cml2cmos

* estimated wire loads of the lane, 115 um of met2 on I and 155 um on Q
cwip ip 0 21f
cwin in 0 21f
cwqp qp 0 28f
cwqn qn 0 28f

* A symmetric ring rests at its balanced point in a noiseless transient, so kick one stage.
.ic v(x1.s0p)={vdd} v(x1.s0n)=0

.control
set num_threads=1
let supply = @vdd[dc]
let target = 625
let points = 12
compose volts values 0 0.2 0.35 0.5 0.65 0.8 0.95 1.1 1.25 1.35 1.5 1.8
let volts[11] = supply
let freq = vector(48)
let swing = vector(48)
let current = vector(48)
let phase = vector(48)

* sweep every band from 0 V to vdd
let period = 3e-9
let index = 0
foreach band 0 1 2 3
  if $band = 1
    alter vband0 dc=$&supply
  end
  if $band = 2
    alter vband0 dc=0
    alter vband1 dc=$&supply
  end
  if $band = 3
    alter vband0 dc=$&supply
  end
  let step = 0
  foreach label 0 200 350 500 650 800 950 1100 1250 1350 1500 vdd
    let level = volts[step]
    alter vsweep dc=$&level

    * settle four periods, then time 32
    * Round the stop time to whole nanoseconds, because an odd stop time can end the run on a step
    * too small for ngspice.
    let stop = 1e-9 * ceil(39e9 * period)
    tran 20p $&stop
    meas tran tstart when v(ip)=v(in) rise=5
    meas tran tend when v(ip)=v(in) rise=37
    meas tran tquad when v(qp)=v(qn) rise=1 td=$&tstart
    let diffi = v(ip) - v(in)
    let diffq = v(qp) - v(qn)
    meas tran swingi pp diffi from=$&tstart to=$&tend
    meas tran swingq pp diffq from=$&tstart to=$&tend
    meas tran supplyavg avg i(vdd) from=$&tstart to=$&tend
    let period = (tend - tstart) / 32
    let freq[index] = 1e-6 / period
    let swing[index] = 1000 * swingi
    if swingq < swingi
      let swing[index] = 1000 * swingq
    end
    let current[index] = -1000 * supplyavg
    let phase[index] = 360 * (tquad - tstart) / period
    let mhz = freq[index]
    set name = f_b{$band}_v{$label}_mhz
    echo "$name = $&mhz"
    destroy all

    let index = index + 1
    let step = step + 1
  end

  * start the next band from this band's slowest period
  let period = 1e-6 / freq[index - points]
end

* pick the band with the widest coverage about 625 MHz
let best = 0
let cover = -100
let band = 0
while band < 4
  let low = freq[band * points + 2]
  let high = freq[band * points + 9]
  let margin = 100 * (high / target - 1)
  if 1 - low / target < high / target - 1
    let margin = 100 * (1 - low / target)
  end
  echo "band $&band: $&low MHz at 0.35 V, $&high MHz at 1.35 V, coverage $&margin %"
  if margin > cover
    let cover = margin
    let best = band
  end
  let band = band + 1
end

* interpolate the lock point inside 0.35 to 1.35 V
let kvco = 0
let lock = -1
let nearest = best * points + 2
let step = 2
while step < 9
  let here = best * points + step
  let lower = freq[here]
  let upper = freq[here + 1]
  if lower <= target
    if upper > target
      let kvco = (upper - lower) / (volts[step + 1] - volts[step])
      let lock = volts[step] + (target - lower) / kvco
      let nearest = here
      if upper - target < target - lower
        let nearest = here + 1
      end
    end
  end
  let step = step + 1
end

* supply sensitivity at the lock point, vdd stepped by 50 mV with vctrl held
let bit1 = floor(best / 2)
let bit0 = best - 2 * bit1
if lock > 0
  alter vsweep dc=$&lock
  let ring = vector(2)
  let step = 0
  foreach label nominal stepped
    let level = supply + 0.05 * step
    let high0 = bit0 * level
    let high1 = bit1 * level
    alter vdd dc=$&level
    alter vband0 dc=$&high0
    alter vband1 dc=$&high1
    tran 20p 63n
    meas tran tstart when v(ip)=v(in) rise=5
    meas tran tend when v(ip)=v(in) rise=37
    let ring[step] = 32e-6 / (tend - tstart)
    let mhz = ring[step]
    echo "lock point, $label supply: $&mhz MHz"
    destroy all
    let step = step + 1
  end
  let sensitivity = (ring[1] - ring[0]) / 0.05
  alter vdd dc=$&supply
end

* check start-up at both ends of the range
let running = 1
let band = 0
while band < 4
  let first = band * points
  let last = first + points - 1
  if swing[first] < 600
    let running = 0
  end
  if swing[last] < 600
    let running = 0
  end
  let band = band + 1
end

let idd = current[nearest]
let iddmax = vecmax(current)
let swingmin = vecmin(swing)
let quadrature = phase[nearest]
echo "cover_pct = $&cover"
echo "band_625 = $&best"
echo "vctrl_625_v = $&lock"
echo "kvco_mhz_per_v = $&kvco"
if lock > 0
  echo "supply_mhz_per_v = $&sensitivity"
else
  echo "no lock point between 0.35 V and 1.35 V, so no supply sensitivity"
end
echo "osc_all = $&running"
echo "idd_ma = $&idd"
echo "idd_max_ma = $&iddmax"
echo "swing_min_mvppd = $&swingmin"
echo "iq_phase_deg = $&quadrature"
.endc
.end
