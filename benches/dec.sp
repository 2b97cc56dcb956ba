* Decision pair, PRBS7 against clock phase

.param vppd=0.8
.param phase=0

* feed the supply and tail bias
vvdd vdd 0 {vdd}
ibias 0 vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* send PRBS7 (x^7 + x^6 + 1, seed all ones) at 1.25 Gb/s with 100 ps edges
vpattern pattern 0 pwl(
+ 0 -1 4800p -1 4900p 1 5600p 1 5700p -1 9600p -1 9700p 1 11200p 1 11300p -1 14400p -1 14500p 1
+ 15200p 1 15300p -1 16000p -1 16100p 1 16800p 1 16900p -1 19200p -1 19300p 1 22400p 1 22500p -1
+ 24000p -1 24100p 1 24800p 1 24900p -1 27200p -1 27300p 1 28000p 1 28100p -1 28800p -1 28900p 1
+ 30400p 1 30500p -1 32000p -1 32100p 1 34400p 1 34500p -1 35200p -1 35300p 1 36000p 1 36100p -1
+ 36800p -1 36900p 1 37600p 1 37700p -1 39200p -1 39300p 1 43200p 1 43300p -1 44000p -1 44100p 1
+ 44800p 1 44900p -1 48000p -1 48100p 1 50400p 1 50500p -1 52800p -1 52900p 1 53600p 1 53700p -1
+ 55200p -1 55300p 1 56000p 1 56100p -1 57600p -1 57700p 1 59200p 1 59300p -1 60000p -1 60100p 1
+ 61600p 1 61700p -1 62400p -1 62500p 1 63200p 1 63300p -1 64000p -1 64100p 1 65600p 1 65700p -1
+ 66400p -1 66500p 1 69600p 1 69700p -1 70400p -1 70500p 1 72000p 1 72100p -1 74400p -1 74500p 1
+ 76000p 1 76100p -1 76800p -1 76900p 1 77600p 1 77700p -1 79200p -1 79300p 1 80000p 1 80100p -1
+ 80800p -1 80900p 1 83200p 1 83300p -1 84000p -1 84100p 1 86400p 1 86500p -1 88000p -1 88100p 1
+ 89600p 1 89700p -1 91200p -1 91300p 1 92000p 1 92100p -1 92800p -1 92900p 1 93600p 1 93700p -1
+ 94400p -1 94500p 1 95200p 1 95300p -1 96000p -1 96100p 1 101600p 1 101700p -1 106400p -1 106500p 1
+ 107200p 1 107300p -1 111200p -1 111300p 1 112800p 1 112900p -1 116000p -1 116100p 1
+ 116800p 1 116900p -1 117600p -1 117700p 1 118400p 1 118500p -1 120800p -1 120900p 1
+ 124000p 1 124100p -1 125600p -1 125700p 1 126400p 1 126500p -1 128800p -1 128900p 1
+ 129600p 1 129700p -1 130400p -1 130500p 1 132000p 1 132100p -1 133600p -1 133700p 1
+ 136000p 1 136100p -1 136800p -1 136900p 1 137600p 1 137700p -1 138400p -1 138500p 1
+ 139200p 1 139300p -1 140800p -1 140900p 1 144800p 1 144900p -1 145600p -1 145700p 1
+ 146400p 1 146500p -1 149600p -1 149700p 1 152000p 1 152100p -1 154400p -1 154500p 1
+ 155200p 1 155300p -1 156800p -1 156900p 1 157600p 1 157700p -1 159200p -1 159300p 1
+ 160800p 1 160900p -1 161600p -1 161700p 1 163200p 1 163300p -1 164000p -1 164100p 1
+ 164800p 1 164900p -1 165600p -1 165700p 1 167200p 1 167300p -1 168000p -1 168100p 1
+ 171200p 1 171300p -1 172000p -1 172100p 1 173600p 1 173700p -1 176000p -1 176100p 1
+ 177600p 1 177700p -1 178400p -1 178500p 1 179200p 1 179300p -1 180800p -1 180900p 1
+ 181600p 1 181700p -1 182400p -1 182500p 1 184800p 1 184900p -1 185600p -1 185700p 1
+ 188000p 1 188100p -1 189600p -1 189700p 1 191200p 1 191300p -1 192800p -1 192900p 1
+ 193600p 1 193700p -1 194400p -1 194500p 1 195200p 1 195300p -1 196000p -1 196100p 1
+ 196800p 1 196900p -1 197600p -1 197700p 1 203200p 1 203300p -1 208000p -1 208100p 1
+ 208800p 1 208900p -1 212800p -1 212900p 1 214400p 1 214500p -1 217600p -1 217700p 1
+ 218400p 1 218500p -1 219200p -1 219300p 1 220000p 1 220100p -1 222400p -1 222500p 1)

* drive the data from 400 ohm per side around vdd - 0.2 V
vdatacm datacm 0 {vdd-0.2}
edatap datasp datacm pattern 0 {vppd/4}
edatan datasn datacm pattern 0 {-vppd/4}
rdatap datasp dp 400
rdatan datasn dn 400

* drive the 625 MHz clock at 0.7 Vppd from 400 ohm per side, rising crossing at 450 ps + phase
vclockcm clockcm 0 {vdd-0.2}
vclockp clocksp clockcm pulse(-0.175 0.175 {400p+phase} 100p 100p 700p 1600p)
vclockn clocksn clockcm pulse(0.175 -0.175 {400p+phase} 100p 100p 700p 1600p)
rclockp clocksp ckp 400
rclockn clocksn ckn 400

* place the decision pair
x1 dp dn ckp ckn d0p d0n d1p d1n vbn vdd 0 dec_pair

* the lane's next stages, one converter on each phase, on their own supply
vconv vddconv 0 {vdd}
xconv0 d0p d0n d0 d0b vddconv 0 cml2cmos
xconv1 d1p d1n d1 d1b vddconv 0 cml2cmos

* estimated wire load, 15 um of met2 to the converters, as in the lane
cd0p d0p 0 2.7f
cd0n d0n 0 2.7f
cd1p d1p 0 2.7f
cd1n d1n 0 2.7f

.control
set num_threads=1
set prbs = ( 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 )
let ui = 800e-12
let tstep = 10e-12
let stop = 225600e-12
let first = 20
let compared = 254
let t_first = first*ui
let t_last = (first + compared)*ui
let i_first = floor(t_first/tstep)
let i_last = floor(t_last/tstep)

* let the step grow to 20 ps between edges, since a step held to the 10 ps print step made nine tenths of the time
* points, and a 50 ps step moved the window's edges by up to 3 ps
let max_step = 20e-12

* read FF2 in the middle of its output bit, which starts two UI after the sampling edge
let latency = 3*ui + 100e-12

* start at the typical corner's window centre
let start = -30e-12
let resolution = 12.5e-12
let resolution_small = 6.25e-12
let pass_limit = 40

* scan 1.25 UI in 100 ps steps only when the start phase has errors
let coarse = 100e-12
let sweep_start = -600e-12
let coarse_count = 11
let coarse_errors = vector(coarse_count)

* bracket four edges, 0 and 1 at 0.8 Vppd and 2 and 3 at 0.1 Vppd, each from an error-free phase to a failing one
let good = vector(4)
let bad = vector(4)
let limit = vector(4)
let limit[0] = resolution
let limit[1] = resolution
let limit[2] = resolution_small
let limit[3] = resolution_small
let mode = 0
let passes = 0
let j = 0
let side = 0
let origin = 0
let stride = 0
let direction = 1
let origin_good = 0
let galloping = 0
let anchor = start
let start_good = 0
let start_idd = 0
let start_swing = 0
let centre = 0
let errors_center = -1
let errors_small = -1
let idd_ma = 0
let swing_mv = 0
let run_idd = 0
let run_swing = 0
while (mode < 8) and (passes < pass_limit)

* pick the next clock phase and data swing
  if mode = 0
    let ph = start
  end
  if mode = 1
    let ph = sweep_start + j*coarse
  end
  if (mode = 2) or (mode = 3) or (mode = 6) or (mode = 7)
    let middle = (good[side] + bad[side])/2
    let ph = middle
    if galloping > 0

* bisect instead when a guess falls outside a narrow window's bracket
      if (stride = 0) and ((origin - good[side])*(origin - bad[side]) >= 0)
        let origin = middle
      end
      let ph = origin + direction*stride
      if (stride > 0) and (direction*(ph - middle) > 0)
        let ph = middle
      end
    end
  end
  if (mode = 4) or (mode = 5)
    let ph = centre
  end
  if mode < 5
    let swing = 0.8
  else
    let swing = 0.1
  end
  alterparam vppd = $&swing
  alterparam phase = $&ph
  reset

* keep only the decided outputs and the supply current, since a pass that holds every node grows the run by
* about 140 MB, and a 31-pass search at the slow corner once ran out of memory
  save v(d0p) v(d0n) v(d1p) v(d1n) i(vvdd)
  tran $&tstep $&stop 0 $&max_step
  linearize v(d0p) v(d0n) v(d1p) v(d1n) i(vvdd)
  let passes = passes + 1
  let run_idd = -mean(i(vvdd)[i_first,i_last])*1e3
  let diff = v(d0p)[i_first,i_last] - v(d0n)[i_first,i_last]
  let run_swing = (vecmax(diff) - vecmin(diff))*1e3

* compare each decided bit with the bit sent
  let count = 0
  let k = first
  while k < first + compared
    let index = floor((450e-12 + ph + k*ui + latency)/tstep + 0.5)
    if k % 2 = 0
      let decided = v(d0p)[index] - v(d0n)[index]
    else
      let decided = v(d1p)[index] - v(d1n)[index]
    end
    let position = 1 + k % 127
    let sent = $prbs[$&position]
    if (decided > 0) ne (sent > 0)
      let count = count + 1
    end
    let k = k + 1
  end
  let ph_ps = ph*1e12
  let swing_mvpp = swing*1e3
  echo "pass $&passes: phase $&ph_ps ps, $&swing_mvpp mVppd, $&count errors in $&compared bits"

* look for the left edge half a UI before the start phase, since the window is shorter than a UI
  if mode = 0
    if count = 0
      let start_good = 1
      let start_idd = run_idd
      let start_swing = run_swing
      let mode = 2
      let side = 0
      let good[0] = ph
      let bad[0] = ph - ui
      let origin = ph - ui/2
      let stride = 0
      let galloping = 1
    else
      echo "note: the start phase has errors, so the bench scans for the window"
      let mode = 1
    end
    continue
  end

* restart from the middle of the widest error-free run of the scan
  if mode = 1
    let coarse_errors[j] = count
    let j = j + 1
    if j = coarse_count
      let best = 0
      let length = 0
      let n = 0
      while n < coarse_count
        if coarse_errors[n] = 0
          let length = length + 1
          if length > best
            let best = length
            let best_end = n
          end
        else
          let length = 0
        end
        let n = n + 1
      end
      if best = 0
        echo "warning: no clock phase of the sweep is error-free"
        let errors_center = vecmin(coarse_errors)
        let errors_small = errors_center
        let good[0] = 0
        let good[1] = 0
        let bad[0] = 0
        let bad[1] = 0
        let mode = 8
      else
        let anchor = sweep_start + (best_end - floor((best - 1)/2))*coarse
        let mode = 2
        let side = 0
        let good[0] = anchor
        let bad[0] = anchor - ui
        let origin = anchor - ui/2
        let stride = 0
        let galloping = 1
      end
    end
    continue
  end

* step from a guessed phase towards the edge by strides that start at the final bracket and double, then bisect
* once the edge is passed
  if (mode = 2) or (mode = 3) or (mode = 6) or (mode = 7)
    if count = 0
      let good[side] = ph
    else
      let bad[side] = ph
    end
    if galloping > 0
      if stride = 0
        let origin_good = (count eq 0)
        if origin_good > 0
          let direction = 1 - 2*(bad[side] lt good[side])
        else
          let direction = 1 - 2*(good[side] lt bad[side])
        end
        let stride = limit[side]
      else
        if (count eq 0) eq origin_good
          let stride = 2*stride
        else
          let galloping = 0
        end
      end
    end
    if abs(good[side] - bad[side]) > 1.001*limit[side]
      continue
    end
    let finished = mode
    let mode = mode + 1

* guess the right edge one UI after the left one less a step, since the phase one UI after an error-free phase
* decides the next bit and fails
    if finished = 2
      let side = 1
      let good[1] = anchor
      let bad[1] = good[0] + ui
      let origin = bad[1] - resolution
      let stride = 0
      let galloping = 1
    end

* reuse the start pass when the centre falls on it
    if finished = 3
      let centre = tstep*floor((good[0] + good[1])/(2*tstep) + 0.5)
      if (start_good > 0) and (abs(centre - start) < 0.1*tstep)
        echo "note: the window centre is the start phase, so its pass is reused"
        let errors_center = 0
        let idd_ma = start_idd
        let swing_mv = start_swing
        let mode = 5
      end
    end

* guess the 0.1 Vppd right edge inside the full-swing one's bracket, where it lay at every corner
    if finished = 6
      let side = 3
      let good[3] = centre
      let bad[3] = bad[1]
      let origin = (good[1] + bad[1])/2
      let stride = 0
      let galloping = 1
    end
    continue
  end

* keep errors, current and swing at the centre
  if mode = 4
    let errors_center = count
    let idd_ma = run_idd
    let swing_mv = run_swing
    let mode = 5
    continue
  end

* bound the 0.1 Vppd edges by the failing ends of the full-swing ones, and guess the left one a step inside,
* since a smaller swing needs more setup time
  if mode = 5
    let errors_small = count
    let mode = 8
    if count = 0
      let mode = 6
      let side = 2
      let good[2] = centre
      let bad[2] = bad[0]
      let origin = good[0] + resolution_small
      let stride = 0
      let galloping = 1
    end
  end
end

* report the figures, with each window's resolution, the sum of its two edges' brackets
if mode < 8
  echo "warning: the search stopped at its limit of $&pass_limit passes, so the bench reports no window"
else
  let window_ps = (good[1] - good[0])*1e12
  let window_resolution_ps = (good[0] - bad[0] + bad[1] - good[1])*1e12
  let window_ui = window_ps*1e-12/ui
  let window_center_ps = centre*1e12
  let window_small_ps = (good[3] - good[2])*1e12
  let window_small_resolution_ps = (good[2] - bad[2] + bad[3] - good[3])*1e12
  if errors_small ne 0
    let window_small_ps = 0
    let window_small_resolution_ps = 0
  end
  let decision_window_ui = window_small_ps*1e-12/ui
  let bits = compared
  echo "passes = $&passes"
  echo "bits = $&bits"
  echo "errors_center = $&errors_center"
  echo "window_ps = $&window_ps"
  echo "window_resolution_ps = $&window_resolution_ps"
  echo "window_ui = $&window_ui"
  echo "window_center_ps = $&window_center_ps"
  echo "errors_small = $&errors_small"
  echo "window_small_ps = $&window_small_ps"
  echo "window_small_resolution_ps = $&window_small_resolution_ps"
  echo "decision_window_ui = $&decision_window_ui"
  echo "idd_ma = $&idd_ma"
  echo "swing_mv = $&swing_mv"
end
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
