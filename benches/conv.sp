* cml2cmos converter at 625 MHz, nominal and small CML swing

* supplies, one per converter so idd_ua is the nominal one alone
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* 625 MHz CML clock, 0.8 Vppd, common mode vdd - 0.2 V, 400 ohm per side
vp1 sp1 0 pulse({vdd-0.4} {vdd} 100p 100p 100p 700p 1600p)
vn1 sn1 0 pulse({vdd} {vdd-0.4} 100p 100p 100p 700p 1600p)
rp1 sp1 inp1 400
rn1 sn1 inn1 400
x1 inp1 inn1 out1 outb1 vdd1 0 cml2cmos

* same clock at 0.4 Vppd
vp2 sp2 0 pulse({vdd-0.3} {vdd-0.1} 100p 100p 100p 700p 1600p)
vn2 sn2 0 pulse({vdd-0.1} {vdd-0.3} 100p 100p 100p 700p 1600p)
rp2 sp2 inp2 400
rn2 sn2 inn2 400
x2 inp2 inn2 out2 outb2 vdd2 0 cml2cmos

* the lane's next stages on their own supply, the deserialiser's clock inputs on the nominal
* converter and the detector's clock inputs on the small-swing one, data inputs held low
vload vddload 0 {vdd}
xdeser 0 0 out1 outb1 byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 byte_clk vddload 0 deser
xpd 0 out2 outb2 err ref vddload 0 pd

* estimated wire loads as in the lane, 90 um of met2 to the deserialiser and 40 um to the detector
cw1 out1 0 16.2f
cw2 outb1 0 16.2f
cw3 out2 0 7.2f
cw4 outb2 0 7.2f

.control
set num_threads=1
tran 1p 24n

* find the half supply
let half = v(vdd1)[0] / 2

* time edges of the nominal converter, cycles 10 and 11
meas tran tin_r when v(inp1)=v(inn1) rise=10
meas tran tin_f when v(inp1)=v(inn1) fall=10
meas tran tout_r when v(out1)=$&half rise=10
meas tran tout_f when v(out1)=$&half fall=10
meas tran tout_r2 when v(out1)=$&half rise=11
meas tran toutb_f when v(outb1)=$&half fall=10
meas tran toutb_r when v(outb1)=$&half rise=10
meas tran iavg avg i(vdd1) from=16n to=22.4n

* time edges of the small-swing converter
meas tran sin_r when v(inp2)=v(inn2) rise=10
meas tran sin_f when v(inp2)=v(inn2) fall=10
meas tran sout_r when v(out2)=$&half rise=10
meas tran sout_f when v(out2)=$&half fall=10
meas tran sout_r2 when v(out2)=$&half rise=11

* reduce to figures
let delay = 0.5e12 * ((tout_r - tin_r) + (tout_f - tin_f))
let duty = 100 * (tout_f - tout_r) / (tout_r2 - tout_r)
let skew_r = abs(tout_r - toutb_f)
let skew_f = abs(tout_f - toutb_r)
let skew = 1e12 * skew_r
if skew_f > skew_r
  let skew = 1e12 * skew_f
end
let idd = -1e6 * iavg
let delay_small = 0.5e12 * ((sout_r - sin_r) + (sout_f - sin_f))
let duty_small = 100 * (sout_f - sout_r) / (sout_r2 - sout_r)

echo "delay_ps = $&delay"
echo "duty_pct = $&duty"
echo "skew_ps = $&skew"
echo "idd_ua = $&idd"
echo "delay_small_ps = $&delay_small"
echo "duty_small_pct = $&duty_small"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
