Limiting amplifier gain, bandwidth, swing and offset

.include $ROOT/spice/la.spice

* supplies, the amplifier on its own for its current
vsupply vdd 0 {vdd}
vsupplyla vddla 0 {vdd}

* bias from the bandgap voltage
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias

* pump references, as in the pump
xpumpup ibup ibup vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpumpref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* far end, 50 ohm per leg around the input common mode, 100 ps edges
* The pattern is PRBS4 at 1.25 Gb/s, 800 mVppd open circuit.
vsignal sig 0 dc 0 ac 1 pwl(0 0.4 100p -0.4 2400p -0.4 2500p 0.4 3200p 0.4 3300p -0.4 4800p -0.4 4900p 0.4 6400p 0.4 6500p -0.4 7200p -0.4 7300p 0.4 8000p 0.4 8100p -0.4 8800p -0.4 8900p 0.4 12000p 0.4) r=0
esourcep sp 0 poly(2) vcm 0 sig 0 0 1 0.5
esourcen sn 0 poly(2) vcm 0 sig 0 0 1 -0.5
rsourcep sp padp 50
rsourcen sn padn 50

* pad and ESD capacitance
cpadp padp 0 200f
cpadn padn 0 200f

* termination and amplifier
xterm padp padn vcm 0 rx_term
xla padp padn outp outn vbn vddla 0 la

* the lane's next stages, dec_pair clocked at 625 MHz from 400 ohm a side and the detector's data converter
vclockp clocksp 0 pulse({vdd-0.375} {vdd-0.025} 400p 100p 100p 700p 1600p)
vclockn clocksn 0 pulse({vdd-0.025} {vdd-0.375} 400p 100p 100p 700p 1600p)
rclockp clocksp ckp 400
rclockn clocksn ckn 400
xdec outp outn ckp ckn d0p d0n d1p d1n vbn vdd 0 dec_pair
xconvd outp outn dc dcb vdd 0 cml2cmos

* estimated wire load, 165 um of met2 to dec_pair and xconvd, as in the lane
cwirep outp 0 30f
cwiren outn 0 30f

.control
set num_threads=1

* check the operating point
op
let ila = -i(vsupplyla) * 1000
let tail1 = v(xla.x1a.tail)
let tail3 = v(xla.x3a.tail)
let vcmop = v(vcm)
let vpadop = (v(padp) - v(padn)) * 1000
let voutop = (v(outp) - v(outn)) * 1000
let vloopop = (v(xla.xoffset.lpp) - v(xla.xoffset.lpn)) * 1000
echo "la_ma = $&ila"
echo "tail1_vds_v = $&tail1"
echo "tail3_vds_v = $&tail3"
echo "vcm_v = $&vcmop"
echo "pad_op_mv = $&vpadop"
echo "out_offset_mv = $&voutop"
echo "loop_op_mv = $&vloopop"

* gain, bandwidth and the offset loop's corner, pad to output
* The loop holds the output's DC, so the gain is read at 10 MHz, well above its corner.
ac dec 50 1k 20g
let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
meas ac gainmid find gain at=10meg
meas ac gainlow find gain at=1k
let gaincut = gainmid - 3
meas ac fcut when gain=gaincut fall=1
meas ac fhigh when gain=gaincut rise=1
let bw = fcut / 1e9
let corner = fhigh / 1e3
let dcdrop = gainmid - gainlow
echo "gain_db = $&gainmid"
echo "bw_ghz = $&bw"
echo "offset_corner_khz = $&corner"
echo "loop_dc_drop_db = $&dcdrop"

* residual offset, the output's DC at the operating point referred to the pads by the mid-band gain
let offset = op1.voutop / exp(gainmid * ln(10) / 20)
echo "offset_mv = $&offset"

* limited swing with a large 1.25 Gb/s input
tran 5p 26n
let vodtran = v(outp) - v(outn)
meas tran vodmax max vodtran from=2n to=26n
meas tran vodmin min vodtran from=2n to=26n
meas tran outhigh max v(outp) from=2n to=26n
meas tran outlow min v(outp) from=2n to=26n
let swing = (vodmax - vodmin) * 1000
echo "out_swing_mvppd = $&swing"
echo "out_high_v = $&outhigh"
echo "out_low_v = $&outlow"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
