deser 1:8 deserialiser testbench

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* drive the clock pair as the converter's matched outputs would
vck ck_source 0 pulse(0 {vdd} 0.4n 60p 60p 740p 1.6n)
rck ck_source ck 100
vckb ckb_source 0 pulse({vdd} 0 0.4n 60p 60p 740p 1.6n)
rckb ckb_source ckb 100

* launch PRBS7 split into even bits (d0) and odd bits (d1)
* The x^7 + x^6 + 1 stream starts from all ones, and each bit leaves 150 ps after its launching ck edge.
vd0 d0unit 0 pwl(
+ 0 0 0.58n 0 0.64n 0 2.18n 0 2.24n 0 3.78n 0 3.84n 0 5.38n 0 5.44n 1 6.98n 1 7.04n 0
+ 8.58n 0 8.64n 0 10.18n 0 10.24n 1 11.78n 1 11.84n 0 13.38n 0 13.44n 0 14.98n 0 15.04n 1 16.58n 1 16.64n 1
+ 18.18n 1 18.24n 0 19.78n 0 19.84n 1 21.38n 1 21.44n 1 22.98n 1 23.04n 0 24.58n 0 24.64n 1 26.18n 1 26.24n 0
+ 27.78n 0 27.84n 1 29.38n 1 29.44n 1 30.98n 1 31.04n 0 32.58n 0 32.64n 1 34.18n 1 34.24n 1 35.78n 1 35.84n 1
+ 37.38n 1 37.44n 1 38.98n 1 39.04n 0 40.58n 0 40.64n 1 42.18n 1 42.24n 1 43.78n 1 43.84n 0 45.38n 0 45.44n 0
+ 46.98n 0 47.04n 0 48.58n 0 48.64n 1 50.18n 1 50.24n 1 51.78n 1 51.84n 0 53.38n 0 53.44n 1 54.98n 1 55.04n 0
+ 56.58n 0 56.64n 0 58.18n 0 58.24n 1 59.78n 1 59.84n 0 61.38n 0 61.44n 1 62.98n 1 63.04n 1 64.58n 1 64.64n 1
+ 66.18n 1 66.24n 0 67.78n 0 67.84n 1 69.38n 1 69.44n 1 70.98n 1 71.04n 1 72.58n 1 72.64n 0 74.18n 0 74.24n 0
+ 75.78n 0 75.84n 1 77.38n 1 77.44n 1 78.98n 1 79.04n 0 80.58n 0 80.64n 0 82.18n 0 82.24n 1 83.78n 1 83.84n 0
+ 85.38n 0 85.44n 1 86.98n 1 87.04n 0 88.58n 0 88.64n 1 90.18n 1 90.24n 0 91.78n 0 91.84n 1 93.38n 1 93.44n 1
+ 94.98n 1 95.04n 1 96.58n 1 96.64n 1 98.18n 1 98.24n 1 99.78n 1 99.84n 1 101.38n 1 101.44n 1 102.98n 1 103.04n 0
+ 104.58n 0 104.64n 0 106.18n 0 106.24n 0 107.78n 0 107.84n 0 109.38n 0 109.44n 0 110.98n 0 111.04n 0 112.58n 0 112.64n 1
+ 114.18n 1 114.24n 0 115.78n 0 115.84n 0 117.38n 0 117.44n 0 118.98n 0 119.04n 0 120.58n 0 120.64n 0 122.18n 0 122.24n 1
+ 123.78n 1 123.84n 1 125.38n 1 125.44n 0 126.98n 0 127.04n 0 128.58n 0 128.64n 0 130.18n 0 130.24n 0 131.78n 0 131.84n 1
+ 133.38n 1 133.44n 0 134.98n 0 135.04n 1 136.58n 1 136.64n 0)
vd1 d1unit 0 pwl(
+ 0 0 1.38n 0 1.44n 0 2.98n 0 3.04n 0 4.58n 0 4.64n 0 6.18n 0 6.24n 0 7.78n 0 7.84n 0
+ 9.38n 0 9.44n 0 10.98n 0 11.04n 1 12.58n 1 12.64n 0 14.18n 0 14.24n 0 15.78n 0 15.84n 0 17.38n 0 17.44n 0
+ 18.98n 0 19.04n 0 20.58n 0 20.64n 1 22.18n 1 22.24n 1 23.78n 1 23.84n 0 25.38n 0 25.44n 0 26.98n 0 27.04n 0
+ 28.58n 0 28.64n 0 30.18n 0 30.24n 1 31.78n 1 31.84n 0 33.38n 0 33.44n 1 34.98n 1 35.04n 0 36.58n 0 36.64n 0
+ 38.18n 0 38.24n 0 39.78n 0 39.84n 1 41.38n 1 41.44n 1 42.98n 1 43.04n 1 44.58n 1 44.64n 1 46.18n 1 46.24n 0
+ 47.78n 0 47.84n 0 49.38n 0 49.44n 1 50.98n 1 51.04n 0 52.58n 0 52.64n 0 54.18n 0 54.24n 0 55.78n 0 55.84n 1
+ 57.38n 1 57.44n 0 58.98n 0 59.04n 1 60.58n 1 60.64n 1 62.18n 1 62.24n 0 63.78n 0 63.84n 0 65.38n 0 65.44n 1
+ 66.98n 1 67.04n 1 68.58n 1 68.64n 1 70.18n 1 70.24n 0 71.78n 0 71.84n 1 73.38n 1 73.44n 0 74.98n 0 75.04n 1
+ 76.58n 1 76.64n 0 78.18n 0 78.24n 0 79.78n 0 79.84n 1 81.38n 1 81.44n 1 82.98n 1 83.04n 1 84.58n 1 84.64n 1
+ 86.18n 1 86.24n 1 87.78n 1 87.84n 0 89.38n 0 89.44n 1 90.98n 1 91.04n 0 92.58n 0 92.64n 0 94.18n 0 94.24n 0
+ 95.78n 0 95.84n 0 97.38n 0 97.44n 1 98.98n 1 99.04n 1 100.58n 1 100.64n 1 102.18n 1 102.24n 0 103.78n 0 103.84n 0
+ 105.38n 0 105.44n 0 106.98n 0 107.04n 1 108.58n 1 108.64n 0 110.18n 0 110.24n 0 111.78n 0 111.84n 1 113.38n 1 113.44n 0
+ 114.98n 0 115.04n 0 116.58n 0 116.64n 1 118.18n 1 118.24n 1 119.78n 1 119.84n 0 121.38n 0 121.44n 1 122.98n 1 123.04n 1
+ 124.58n 1 124.64n 0 126.18n 0 126.24n 1 127.78n 1 127.84n 0 129.38n 0 129.44n 1 130.98n 1 131.04n 1 132.58n 1 132.64n 0
+ 134.18n 0 134.24n 1 135.78n 1 135.84n 1 137.38n 1 137.44n 1)
ed0 d0_source 0 d0unit 0 {vdd}
rd0 d0_source d0 100
ed1 d1_source 0 d1unit 0 {vdd}
rd1 d1_source d1 100

* device under test
x1 d0 d1 ck ckb byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 byte_clk vdd vss deser

* load every output with a logic input and its wire
cbyte0 byte0 0 15f
cbyte1 byte1 0 15f
cbyte2 byte2 0 15f
cbyte3 byte3 0 15f
cbyte4 byte4 0 15f
cbyte5 byte5 0 15f
cbyte6 byte6 0 15f
cbyte7 byte7 0 15f
cbyte_clk byte_clk 0 15f

* start the divider in a known state, although every state lies in its count cycle
.ic v(x1.div0)=0 v(x1.div1)=0

.control
set num_threads=1
tran 2p 134n 0 10p

* find the threshold
meas tran vsupply_avg avg v(vdd) from=1n to=2n
let vhalf = vsupply_avg/2

* measure the byte clock
meas tran tfirst when v(byte_clk)=$&vhalf fall=1
meas tran tlast when v(byte_clk)=$&vhalf fall=last
meas tran trise4 when v(byte_clk)=$&vhalf rise=4
meas tran trise14 when v(byte_clk)=$&vhalf rise=14
let period = (trise14 - trise4)/10
let byte_clk_mhz = 1e-6/period
let nedges = floor((tlast - tfirst)/period + 0.5) + 1
echo byte clock edges: $&nedges

* average the supply current over ten byte clock periods
meas tran isupply avg i(vsupply) from=$&trise4 to=$&trise14
let idd_ua = -isupply*1e6

* rebuild the sent stream
let nsent = 200
let sent = vector(nsent)*0
let reg = vector(7)*0 + 1
let n = 0
while n lt nsent
  let new = reg[6] ne reg[5]
  let i = 6
  while i gt 0
    let reg[$&i] = reg[i-1]
    let i = i - 1
  end
  let reg[0] = new
  let sent[$&n] = new
  let n = n + 1
end

* sample the bytes at byte_clk falling, skipping the first two
let first = 3
let nbytes = nedges - first + 1
let rx = vector(8*nbytes)*0
let trise_byte = vector(nbytes)*0
let b = 0
while b lt nbytes
  let k = first + b
  meas tran tsample when v(byte_clk)=$&vhalf fall=$&k
  let tlook = tsample - 0.75*period
  meas tran tedge when v(byte_clk)=$&vhalf rise=1 td=$&tlook
  let trise_byte[$&b] = tedge
  let i = 0
  while i lt 8
    meas tran level find v(byte$&i) at=$&tsample
    let j = 8*b + i
    let rx[$&j] = level gt vhalf
    let i = i + 1
  end
  let b = b + 1
end
echo bytes sampled: $&nbytes

* search the alignment
let nrx = 8*nbytes
let errors = nrx
let offset = 0
let o = 0
while o lt nsent - nrx
  let last = o + nrx - 1
  let expected = sent[$&o,$&last]
  let mismatch = rx ne expected
  let count = mean(mismatch)*nrx
  if count lt errors
    let errors = count
    let offset = o
  end
  let o = o + 1
end
echo best alignment at bit $&offset

* time clock to output over every toggling bit
let tcq = 0
let tcq_min = 1
let b = 1
while b lt nbytes
  let tedge = trise_byte[b]
  let i = 0
  while i lt 8
    let j = 8*b + i
    if rx[j] ne rx[j-8]
      meas tran tout when v(byte$&i)=$&vhalf cross=1 td=$&tedge
      if tout - tedge gt tcq
        let tcq = tout - tedge
      end
      if tout - tedge lt tcq_min
        let tcq_min = tout - tedge
      end
    end
    let i = i + 1
  end
  let b = b + 1
end
let tcq_ps = tcq*1e12
let tcq_min_ps = tcq_min*1e12

* find the latency of byte0, the earliest bit
* The source edge of stream bit n is centred at 0.61 ns + n UI.
let launch = 0.61e-9 + 0.8e-9*offset
let latency_ui = (trise_byte[0] + tcq - launch)/0.8e-9

echo errors = $&errors
echo bytes_checked = $&nbytes
echo byte_clk_mhz = $&byte_clk_mhz
echo tcq_ps = $&tcq_ps
echo tcq_min_ps = $&tcq_min_ps
echo latency_ui = $&latency_ui
echo idd_ua = $&idd_ua
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
