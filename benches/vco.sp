vco bench: bands, start-up, supply step and temperature of the ring on the lane's bias

* supply through the lane's supply resistance, stepped or ramped by the control block
vsupply vdd_src 0 pwl(0 {vdd} 1 {vdd})
rsupply vdd_src vdd 0.05

* bandgap output with its source impedance, as in the lane
vbandgap bg 0 pwl(0 1.2 1 1.2 2 1.2 3 1.2)
rbandgap bg vbg 1k
cbandgap vbg 0 10p

* bias block, with the pumps' reference diodes on its current outputs
xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias
xpumpup ibup ibup vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpumpref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* control voltage
* rfilter is 8.2 kohm with the loop filter's ripple capacitor while the supply steps, because C1 holds vctrl
* through R1 at the ring's rate. The frequency points drive vctrl through 100 ohm to settle faster.
vcontrol control 0 pwl(0 0.9 1 0.9)
rfilter control vctrl 100
cfilter vctrl 0 0.5p
* estimated wire load, 120 um of met2 from the filter to the ring
cwvctrl vctrl 0 22f

* band and rate bits through the logic's output resistance
vband2 band2_src 0 pwl(0 0 1 0)
vband1 band1_src 0 pwl(0 0 1 0)
vband0 band0_src 0 pwl(0 0 1 0)
vrate rate_src 0 pwl(0 0 1 0)
rband2 band2_src band2 200
rband1 band1_src band1 200
rband0 band0_src band0 200
rrate rate_src rate 200

* ring under test, its supply current through vring
vring vdd vdd_ring 0
x1 vctrl band2 band1 band0 rate ip in qp qn vbn vbg vdd_ring 0 vco

* Input stages of the lane's delay lines, copied from dly_line with its second stage as their load.
* They time the ring within 0.04 % of the whole lines at an eighth of the CPU time.
.subckt dly_input ckp ckn vbn vdd vss
xr1 tap0n vdd vss sky130_fd_pr__res_high_po W=0.69 L=3.2 mult=1 m=1
xr2 tap0p vdd vss sky130_fd_pr__res_high_po W=0.69 L=3.2 mult=1 m=1
xm1 tap0n ckp tail0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xm2 tap0p ckn tail0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xm3 tail0 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
c1 tap0p vss 5f
c2 tap0n vss 5f
xr3 tap1n vdd vss sky130_fd_pr__res_high_po W=0.69 L=3.2 mult=1 m=1
xr4 tap1p vdd vss sky130_fd_pr__res_high_po W=0.69 L=3.2 mult=1 m=1
xm4 tap1n tap0p tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xm5 tap1p tap0n tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xm6 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
.ends

* the lane's next stages: both delay lines on I, the Q converter on Q
xdlydec ip in vbn vdd 0 dly_input
xdlypd ip in vbn vdd 0 dly_input
xconvq qp qn qc qcb vdd 0 cml2cmos

* estimated wire loads of the lane, 115 um of met2 on I and 155 um on Q
cwip ip 0 21f
cwin in 0 21f
cwqp qp 0 28f
cwqn qn 0 28f

* Latched state for the start-up test: every stage with p = n, at the ring's supply and at ground in turn.
* The switches are closed only through that test's operating point and open 50 ps into it.
shold0p x1.s0p vdd_ring hold 0 release
shold0n x1.s0n vdd_ring hold 0 release
shold1p x1.s1p 0 hold 0 release
shold1n x1.s1n 0 hold 0 release
shold2p x1.s2p vdd_ring hold 0 release
shold2n x1.s2n vdd_ring hold 0 release
shold3p x1.s3p 0 hold 0 release
shold3n x1.s3n 0 hold 0 release
vhold hold 0 pwl(0 0 1 0 2 0 3 0)
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e12

* supply level for the control block
.csparam supply_level = {vdd}

.control
set num_threads=1
setplot const
let supply = supply_level
let corner_temp = $temp
let target = vector(2) * 0
let target[0] = 625
let target[1] = 531.25
let pairs = 72
let bands = 8
let edge = 100e-12
let step = 0.05

* segment table of one run: start, edge, vctrl, band, rate, supply, window start, periods timed
let seg_t = vector(40) * 0
let seg_e = vector(40) * 0
let seg_c = vector(40) * 0
let seg_b = vector(40) * 0
let seg_r = vector(40) * 0
let seg_s = vector(40) * 0
let seg_w = vector(40) * 0
let seg_n = vector(40) * 0
let res_f = vector(40) * 0
let res_sw = vector(40) * 0
let wave = vector(2 * pairs) * 0
let reference = vector(8) * 0
let hold_wave = vector(8) * 0

* results kept between runs
let scan_low = vector(16) * 0
let scan_high = vector(16) * 0
let pick = vector(6) * 0
let lock_band = vector(2) * 0
let lock_est = vector(2) * 0
let lock_v = vector(2) * 0
let kvco = vector(2) * 0
let cover = vector(2) * 0 - 100
let swing_min = 2000
let running = 1
let slope = vector(2) * 0
let stepped = vector(2) * 0
let idd = 0
let supply_ref = 0
let quadrature = 0
let temp_v = 0
let temp_ref = 0
let temp_f = vector(2) * 0
let start_latched = -1
let start_ramp = -1
let volts = vector(2) * 0
let volts[0] = 0.35
let volts[1] = 1.35

echo "vco bench at $&supply V and $&corner_temp C"

* Each run starts the ring once. It pauses to read what it has timed, appends the next segments to the
* sources and resumes.
let run = 0
while run < 7
  let phases = 0
  let tstep = 20e-12
  let span = 2e-6
  let temperature = corner_temp
  let hold = 0
  let ramp = 0

  * Start segment of the run, at vdd where the ring starts soonest
  let seg_t[0] = 0
  let seg_e[0] = edge
  let seg_c[0] = supply
  let seg_b[0] = lock_band[0]
  let seg_r[0] = 0
  let seg_s[0] = supply
  let seg_n[0] = 0

  * Scan every band at both rates at vctrl 0 V and vdd
  * The scan and the start tests only rank bands and count swings, so they take a coarser step at less CPU time.
  if run = 0
    let phases = 2
    let tstep = 100e-12
    let seg_b[0] = 0
  end

  * Time the bands, find both lock points and step the supply at the 625 MHz one
  if run = 1
    let phases = 5
    let seg_b[0] = pick[0]
  end

  * Find the lock point at 27 C, when the corner is at another temperature
  * Away from 27 C the temperature runs take a 50 ps step, which reads the ring about 0.2 % slow in all three.
  if run = 2
    let tstep = 50e-12
    let temp_v = lock_v[0]
    let temp_ref = supply_ref
    if corner_temp <> 27
      let phases = 2
      let temperature = 27
      let temp_ref = 0
    end
  end

  * Time the ring at the 27 C lock point at -40 C and at 95 C
  if run > 2
    if run < 5
      let phases = 0
      if temp_ref > 0
        let phases = 2
      end
      if corner_temp <> 27
        let tstep = 50e-12
      end
      let temperature = 95
      if run = 3
        let temperature = -40
      end
    end
  end

  * Start from the latched state, released 50 ps into the run
  if run = 5
    let phases = 1
    let hold = 1
    let tstep = 50e-12
    let span = 110e-9
    let seg_c[0] = lock_v[0]
  end

  * Start from a 1 us supply ramp, vctrl at 0 V as from an empty filter, band and rate at reset
  if run = 6
    let phases = 1
    let ramp = 1
    let tstep = 100e-12
    let span = 1.12e-6
    let seg_c[0] = 0
    let seg_b[0] = 0
    let seg_s[0] = 0
    let seg_t[1] = 1e-12
    let seg_e[1] = 1e-6
    let seg_c[1] = 0
    let seg_b[1] = 0
    let seg_r[1] = 0
    let seg_s[1] = supply
    let seg_n[1] = 0
  end

  let nseg = 1 + ramp
  let first = nseg
  let begun = 0
  let rise_time = 1e-6 * ramp
  let restart = 0
  let lock_tries = 0
  let pause = 10e-9 + 30e-9 * hold + 1.03e-6 * ramp
  let phase = 0
  while phase < phases

    * Start again from a 100 ns supply ramp where the ring has stayed at its operating point
    if restart = 1
      let restart = 0
      let rise_time = 100e-9
      let seg_t[1] = 1e-12
      let seg_e[1] = rise_time
      let seg_c[1] = seg_c[0]
      let seg_b[1] = seg_b[0]
      let seg_r[1] = seg_r[0]
      let seg_s[1] = supply
      let seg_n[1] = 0
      let seg_s[0] = 0
      let nseg = 2
      let pause = rise_time + 10e-9
      let begun = 0
      destroy all
      reset
    end

    let first = nseg
    let time = pause + 1e-9

    * Append the three bands nearest each rate's target at 0.35 V and 1.35 V
    * The bands run down and up in turn, so that every point follows either a band step or a vctrl step.
    * Each point waits 20 ns, because the regulated ring moved by 1.2 % with the point before it after 10.5 ns (ss).
    if run = 1
      if phase = 1
        let turn = 0
        let rate = 0
        while rate < 2
          let choice = 0
          while choice < 3
            let band = pick[3 * rate + choice]
            let low = scan_low[8 * rate + band]
            let high = scan_high[8 * rate + band]
            let point = 0
            while point < 2
              let which = 1 - point
              if turn = 1
                let which = point
              end
              let guess = 0.85 * (low + (high - low) * volts[which] / supply)
              if guess < 200
                let guess = 200
              end
              let seg_t[nseg] = time
              let seg_e[nseg] = edge
              let seg_c[nseg] = volts[which]
              let seg_b[nseg] = band
              let seg_r[nseg] = rate
              let seg_s[nseg] = supply
              let seg_w[nseg] = time + 20e-9
              let seg_n[nseg] = 3
              let time = time + 20e-9 + 4.5e-6 / guess
              let nseg = nseg + 1
              let point = point + 1
            end
            let turn = 1 - turn
            let choice = choice + 1
          end
          let rate = rate + 1
        end
      end
    end

    * Append each rate's band 30 mV either side of its estimated lock point, 531.25 MHz first
    if run = 1
      if phase = 2
        let rate = 1
        while rate >= 0
          let side = 0
          while side < 2
            let settle = 10e-9
            if side = 0
              let settle = 16e-9
            end
            let seg_t[nseg] = time
            let seg_e[nseg] = edge
            let seg_c[nseg] = lock_est[rate] + 0.06 * side - 0.03
            let seg_b[nseg] = lock_band[rate]
            let seg_r[nseg] = rate
            let seg_s[nseg] = supply
            let seg_w[nseg] = time + settle
            let seg_n[nseg] = 6
            let time = time + settle + 7.5e-6 / target[rate] / 0.9
            let nseg = nseg + 1
            let side = side + 1
          end
          let rate = rate - 1
        end
      end
    end

    * Move to the 625 MHz lock point
    if run = 1
      if phase = 3
        let seg_t[nseg] = time
        let seg_e[nseg] = edge
        let seg_c[nseg] = lock_v[0]
        let seg_b[nseg] = lock_band[0]
        let seg_r[nseg] = 0
        let seg_s[nseg] = supply
        let seg_n[nseg] = 0
        let nseg = nseg + 1
        let time = time + 10e-9
      end
    end

    * Step the supply down by 50 mV in 2 ns, then back up, with vctrl held through the filter's resistance
    if run = 1
      if phase = 4
        let period = 1e-6 / target[0]
        let step_down = time + 20e-9
        let step_up = step_down + 32e-9
        let level = 0
        while level < 3
          let seg_t[nseg] = time
          let seg_e[nseg] = 2e-9
          let seg_c[nseg] = lock_v[0]
          let seg_b[nseg] = lock_band[0]
          let seg_r[nseg] = 0
          let seg_s[nseg] = supply
          let seg_n[nseg] = 0
          if level = 1
            let seg_s[nseg] = supply - step
            let seg_t[nseg] = step_down
          end
          if level = 2
            let seg_t[nseg] = step_up
          end
          let nseg = nseg + 1
          let level = level + 1
        end
        let time = step_up + 14 * period
      end
    end

    * Append three points 0.15 V apart about the corner's lock point, at 27 C, from the top
    if run = 2
      if phase = 1
        let side = 0
        while side < 3
          let seg_t[nseg] = time
          let seg_e[nseg] = edge
          let seg_c[nseg] = lock_v[0] + 0.15 - 0.15 * side
          let seg_b[nseg] = lock_band[0]
          let seg_r[nseg] = 0
          let seg_s[nseg] = supply
          let settle = 8e-9
          if side = 0
            let settle = 10.5e-9
          end
          let seg_w[nseg] = time + settle
          let seg_n[nseg] = 6
          let time = time + settle + 8.5e-6 / target[0] / 0.85
          let nseg = nseg + 1
          let side = side + 1
        end
      end
    end

    * Move to the 27 C lock point's vctrl and time 8 periods
    if run > 2
      if run < 5
        if phase = 1
          let seg_t[nseg] = time
          let seg_e[nseg] = edge
          let seg_c[nseg] = temp_v
          let seg_b[nseg] = lock_band[0]
          let seg_r[nseg] = 0
          let seg_s[nseg] = supply
          let seg_w[nseg] = time + 12e-9
          let seg_n[nseg] = 8
          let time = time + 12e-9 + 10.5e-6 / target[0] / 0.85
          let nseg = nseg + 1
        end
      end
    end

    * Append the scan, vctrl at 0 V and at vdd in every band at both rates
    * The scan runs up the bands at 1.25 GBd and down them at 1.0625 GBd, and turns vctrl round at each band,
    * so that every point follows either a band step or a vctrl step and the bands rank alike.
    if run = 0
      if phase = 1
        let order = 0
        while order < 16
          let rate = floor(order / 8)
          let band = order - 8 * rate
          if rate = 1
            let band = 15 - order
          end
          let level = 0
          while level < 2
            let high = 1 - level
            if order - 2 * floor(order / 2) = 1
              let high = level
            end
            let seg_t[nseg] = time
            let seg_e[nseg] = edge
            let seg_c[nseg] = high * supply
            let seg_b[nseg] = band
            let seg_r[nseg] = rate
            let seg_s[nseg] = supply
            let seg_n[nseg] = 1
            let settle = 5e-9 + 3e-9 * level
            let seg_w[nseg] = time + settle
            let time = time + settle + 4e-9 + 2e-9 * (1 - high)
            let nseg = nseg + 1
            let level = level + 1
          end
          let order = order + 1
        end
      end
    end

    if phase > 0
      let pause = time
    end

    * Write the segments into the sources
    foreach source 0 1 2 3 4 5
      let k = 0
      let i = 0
      while i < nseg
        let band = seg_b[i]
        let value = seg_c[i]
        if $source = 1
          let value = seg_s[i] * (floor(band / 4) - 2 * floor(band / 8))
        end
        if $source = 2
          let value = seg_s[i] * (floor(band / 2) - 2 * floor(band / 4))
        end
        if $source = 3
          let value = seg_s[i] * (band - 2 * floor(band / 2))
        end
        if $source = 4
          let value = seg_s[i] * seg_r[i]
        end
        if $source = 5
          let value = seg_s[i]
        end
        let begin = 0
        if i > 0
          let begin = seg_t[i] + seg_e[i]
        end
        let finish = span + 1e-9
        if i < nseg - 1
          let finish = seg_t[i + 1]
        end
        let wave[k] = begin
        let wave[k + 1] = value
        let wave[k + 2] = finish
        let wave[k + 3] = value
        let k = k + 4
        let i = i + 1
      end
      while k < 2 * pairs
        let wave[k] = span + k * 1e-9
        let wave[k + 1] = value
        let k = k + 2
      end
      if $source = 0
        alter @vcontrol[pwl] = wave
      end
      if $source = 1
        alter @vband2[pwl] = wave
      end
      if $source = 2
        alter @vband1[pwl] = wave
      end
      if $source = 3
        alter @vband0[pwl] = wave
      end
      if $source = 4
        alter @vrate[pwl] = wave
      end
      if $source = 5
        alter @vsupply[pwl] = wave
      end
    end

    * Start the run, or resume it up to the end of the new segments
    if begun = 0
      let reference = 1.2 + vector(8) * 0
      let reference[0] = 0
      let reference[2] = 1
      let reference[4] = 2
      let reference[6] = 3
      let hold_wave = vector(8) * 0
      let hold_wave[2] = 1
      let hold_wave[4] = 2
      let hold_wave[6] = 3
      if rise_time > 0
        * The bandgap follows the supply up to 1.2 V
        let reference[1] = 0
        let reference[2] = rise_time * 1.2 / supply
      end
      if hold = 1
        let hold_wave[1] = 1
        let hold_wave[2] = 50e-12
        let hold_wave[3] = 1
        let hold_wave[4] = 60e-12
      end
      alter @vbandgap[pwl] = reference
      alter @vhold[pwl] = hold_wave
      alter rfilter = 100
      option temp=$&temperature
      echo "run $&run at $&temperature C"
      stop when time > $&pause
      tran $&tstep $&span
      let const.begun = 1
      set tranplot = $curplot
    else
      if run = 1
        if phase = 4
          alter rfilter = 8200
        end
      end
      delete all
      stop when time > $&pause
      resume
    end
    setplot $tranplot
    let diffi = v(ip) - v(in)
    let diffq = v(qp) - v(qn)
    let now = time[length(time) - 1]

    * Time and measure the swing of every new segment's window
    let i = first
    while i < nseg
      if seg_n[i] > 0
        let from = seg_w[i]
        let to = now
        if i < nseg - 1
          let to = seg_t[i + 1]
        end
        let rises = seg_n[i] + 1
        let ta = -1
        let tb = -1
        meas tran ta when diffi=0 rise=1 td=$&from
        meas tran tb when diffi=0 rise=$&rises td=$&from
        let const.res_f[i] = 0
        if ta > 0
          if tb > ta
            if tb < to
              let const.res_f[i] = 1e-6 * seg_n[i] / (tb - ta)
            end
          end
        end
        meas tran swingi pp diffi from=$&from to=$&to
        meas tran swingq pp diffq from=$&from to=$&to
        let const.res_sw[i] = 1000 * swingi
        if swingq < swingi
          let const.res_sw[i] = 1000 * swingq
        end
      end
      let i = i + 1
    end

    * Wait in 10 ns steps for three swings beyond +0.25 V, 20 ns from the operating point, 120 ns after a ramp
    if phase = 0
      if run < 5
        let tgo = -1
        meas tran tgo when diffi=0.25 rise=3
        let limit = 20e-9
        if rise_time > 0
          let limit = rise_time + 120e-9
        end
        if tgo < 0
          if now < limit
            let const.phase = -1
            let const.pause = now + 10e-9
          else
            if rise_time = 0
              echo "the ring stayed at its operating point for 20 ns, so the run starts again from a 100 ns supply ramp"
              let const.phase = -1
              let const.restart = 1
            else
              let const.phases = 0
              echo "the ring did not start within 120 ns of a 100 ns supply ramp"
            end
          end
        else
          let const.pause = now
        end
      end
    end

    * Periods either side of each supply step
    if run = 1
      if phase = 4
        let edges = vector(44) * 0
        let direction = 0
        while direction < 2
          let at = step_down
          if direction = 1
            let at = step_up
          end
          let from = at - 12 * period
          let last = -1
          let count = 1
          while count < 23
            let tr = -1
            meas tran tr when diffi=0 rise=$&count td=$&from
            let edges[22 * direction + count - 1] = tr
            if last < 0
              if tr > at
                let last = 22 * direction + count - 1
              end
            end
            let count = count + 1
          end
          let before = 0
          let after = 0
          if last >= 22 * direction + 9
            if edges[last + 8] > edges[last]
              let before = 8e-6 / (edges[last - 1] - edges[last - 9])
              let after = 8e-6 / (edges[last + 8] - edges[last])
              let const.stepped[direction] = 1
            end
          end
          let const.slope[direction] = (after - before) / (step * (2 * direction - 1))
          if direction = 0
            let const.supply_ref = before
            let ta = 0
            let tb = 0
            if before > 0
              let ta = edges[last - 9]
              let tb = edges[last - 1]
            end
          end
          echo "supply step $&direction: $&before MHz before, $&after MHz over the 8 periods after"
          let direction = direction + 1
        end
        if tb > ta
          meas tran current avg i(vring) from=$&ta to=$&tb
          meas tran tquad when diffq=0 rise=1 td=$&ta
          let const.idd = 1000 * current
          let const.quadrature = 360 * 8 * (tquad - ta) / (tb - ta)
        end
      end
    end

    * Count five full swings after the release or after the ramp, and go on to 110 ns or 120 ns if needed
    if run > 4
      let from = 60e-12
      if run = 6
        let from = 1e-6
      end
      let tup = -1
      let tdown = -1
      meas tran tup when diffi=0.25 rise=5 td=$&from
      meas tran tdown when diffi=-0.25 fall=5 td=$&from
      let started = -1
      if tup > 0
        if tdown > 0
          let started = tup - from
          if tdown > tup
            let started = tdown - from
          end
        end
      end
      if started < 0
        if now < span - 1e-9
          let const.phase = -1
          let const.pause = span - 0.5e-9
        end
      end
      if run = 5
        let const.start_latched = 1e9 * started
      else
        let const.start_ramp = 1e9 * started
      end
    end

    setplot const

    * Check every band at both rates, and choose the three bands that may cover each target best
    * The 0 V and vdd points bound each band's coverage from above, unless the ring sags at the top of its range,
    * so the bands are ranked by that bound.
    if run = 0
      if phase = 1
        let i = first
        while i < nseg
          let index = 8 * seg_r[i] + seg_b[i]
          if seg_c[i] = 0
            let scan_low[index] = res_f[i]
          else
            let scan_high[index] = res_f[i]
          end
          if res_sw[i] < 600
            let running = 0
          end
          if res_sw[i] < swing_min
            let swing_min = res_sw[i]
          end
          let i = i + 1
        end
        let rate = 0
        while rate < 2
          let best = 1e9
          let second = 1e9
          let third = 1e9
          let band = 0
          while band < bands
            let low = scan_low[8 * rate + band]
            let high = scan_high[8 * rate + band]
            let distance = 1e9
            if low * high > 0
              let distance = low / target[rate] - 1
              if 1 - high / target[rate] > distance
                let distance = 1 - high / target[rate]
              end
            end
            echo "rate $&rate band $&band: $&low MHz at 0 V, $&high MHz at vdd"
            if distance < third
              let third = distance
              let pick[3 * rate + 2] = band
            end
            if distance < second
              let third = second
              let pick[3 * rate + 2] = pick[3 * rate + 1]
              let second = distance
              let pick[3 * rate + 1] = band
            end
            if distance < best
              let second = best
              let pick[3 * rate + 1] = pick[3 * rate]
              let best = distance
              let pick[3 * rate] = band
            end
            let band = band + 1
          end
          let rate = rate + 1
        end
      end
    end

    * Coverage of the bands timed, and a lock point estimate in the best one
    if run = 1
      if phase = 1
        let i = first
        let turn = 0
        let rate = 0
        while rate < 2
          let choice = 0
          while choice < 3
            let low = res_f[i + 1]
            let high = res_f[i]
            if turn = 1
              let low = res_f[i]
              let high = res_f[i + 1]
            end
            let turn = 1 - turn
            let margin = 100 * (high / target[rate] - 1)
            if 1 - low / target[rate] < high / target[rate] - 1
              let margin = 100 * (1 - low / target[rate])
            end
            if low * high = 0
              let margin = -100
            end
            let band = pick[3 * rate + choice]
            echo "rate $&rate band $&band: $&low MHz at 0.35 V, $&high MHz at 1.35 V, coverage $&margin %"
            if margin > cover[rate]
              let cover[rate] = margin
              let lock_band[rate] = band
              let lock_est[rate] = 0.85
              if high > low
                let lock_est[rate] = 0.35 + (target[rate] - low) / (high - low)
              end
              if lock_est[rate] < 0.05
                let lock_est[rate] = 0.05
              end
              if lock_est[rate] > supply - 0.05
                let lock_est[rate] = supply - 0.05
              end
            end
            let j = i
            while j < i + 2
              if res_sw[j] < swing_min
                let swing_min = res_sw[j]
              end
              let j = j + 1
            end
            let i = i + 2
            let choice = choice + 1
          end
          let rate = rate + 1
        end
      end
    end

    * Lock point and Kvco from the two points about it
    * The estimate is a straight line from 0.35 V to 1.35 V, and the ring bends below its control knee, so a lock
    * point that falls more than 10 mV outside the two points is timed again about the new estimate, up to four times.
    if run = 1
      if phase = 2
        let again = 0
        let rate = 0
        while rate < 2
          let below = res_f[first + 2 * (1 - rate)]
          let above = res_f[first + 2 * (1 - rate) + 1]
          let kvco[rate] = (above - below) / 0.06
          let lock_v[rate] = lock_est[rate]
          if kvco[rate] > 0
            let lock_v[rate] = lock_est[rate] - 0.03 + (target[rate] - below) / kvco[rate]
          end
          if abs(lock_v[rate] - lock_est[rate]) > 0.04
            let again = 1
          end
          let lock_est[rate] = lock_v[rate]
          if lock_est[rate] < 0.05
            let lock_est[rate] = 0.05
          end
          if lock_est[rate] > supply - 0.05
            let lock_est[rate] = supply - 0.05
          end
          let rate = rate + 1
        end
        let lock_tries = lock_tries + 1
        if again = 1
          if lock_tries < 4
            let phase = 1
          end
        end
      end
    end

    * Lock point at 27 C between the nearest two points
    if run = 2
      if phase = 1
        let upper = first
        if res_f[first + 1] > target[0]
          let upper = first + 1
        end
        let temp_ref = 0
        if res_f[upper] > res_f[upper + 1]
          let temp_v = seg_c[upper + 1] + (target[0] - res_f[upper + 1]) * (seg_c[upper] - seg_c[upper + 1]) / (res_f[upper] - res_f[upper + 1])
          let temp_ref = target[0]
        end
        echo "27 C lock point $&temp_v V"
      end
    end

    if run > 2
      if run < 5
        if phase = 1
          let temp_f[run - 3] = res_f[first]
        end
      end
    end

    let phase = phase + 1
  end

  * Drop the paused analysis, so that the next run starts clean
  destroy all
  reset
  let run = run + 1
end

* Print the figures
let cover_pct = cover[0]
let band_625 = lock_band[0]
let vctrl_625_v = lock_v[0]
let kvco_mhz_per_v = kvco[0]
let cover_1g0625_pct = cover[1]
let band_531 = lock_band[1]
let vctrl_531_v = lock_v[1]
let kvco_531_mhz_per_v = kvco[1]
let osc_all = running
let idd_ma = idd
let swing_min_mvppd = swing_min
let iq_phase_deg = quadrature
foreach name cover_pct band_625 cover_1g0625_pct band_531 osc_all idd_ma swing_min_mvppd iq_phase_deg
  let value = $name
  echo "$name = $&value"
end

* A ring that does not speed up with vctrl at its lock point has neither a lock point nor a Kvco
if kvco[0] > 0
  foreach name vctrl_625_v kvco_mhz_per_v
    let value = $name
    echo "$name = $&value"
  end
else
  echo "the ring at 625 MHz does not speed up with vctrl about its lock point, so no lock point or Kvco is printed"
end
if kvco[1] > 0
  foreach name vctrl_531_v kvco_531_mhz_per_v
    let value = $name
    echo "$name = $&value"
  end
else
  echo "the ring at 531.25 MHz does not speed up with vctrl about its lock point, so no lock point or Kvco is printed"
end

if stepped[0] * stepped[1] * kvco[0] > 0
  let supply_down_mhz_per_v = slope[0]
  let supply_up_mhz_per_v = slope[1]
  let supply_mhz_per_v = slope[0]
  if abs(slope[1]) > abs(slope[0])
    let supply_mhz_per_v = slope[1]
  end
  let supply_kvco_ratio = abs(supply_mhz_per_v) / kvco[0]
  foreach name supply_down_mhz_per_v supply_up_mhz_per_v supply_mhz_per_v supply_kvco_ratio
    let value = $name
    echo "$name = $&value"
  end
else
  echo "the supply steps were not timed"
end

if temp_ref * temp_f[0] * temp_f[1] > 0
  let temp_cold_mhz = temp_f[0]
  let temp_hot_mhz = temp_f[1]
  let temp_dev_pct = 100 * abs(temp_f[0] / temp_ref - 1)
  if abs(temp_f[1] / temp_ref - 1) > abs(temp_f[0] / temp_ref - 1)
    let temp_dev_pct = 100 * abs(temp_f[1] / temp_ref - 1)
  end
  foreach name temp_cold_mhz temp_hot_mhz temp_dev_pct
    let value = $name
    echo "$name = $&value"
  end
else
  echo "the ring was not timed at -40 C and 95 C"
end

if start_latched < 0
  echo "the ring did not start within 110 ns of the latched state"
else
  echo "start_latched_ns = $&start_latched"
end
if start_ramp < 0
  echo "the ring did not start within 120 ns of the end of the supply ramp"
else
  echo "start_ramp_ns = $&start_ramp"
end
if start_latched >= 0
  if start_ramp >= 0
    let start_ns = start_latched
    if start_ramp > start_latched
      let start_ns = start_ramp
    end
    echo "start_ns = $&start_ns"
  end
end

* Print the bench's own CPU time
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
