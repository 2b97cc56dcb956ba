* cp_ref currents and up/down mismatch over the vctrl range, leakage when disabled

vdd vdd 0 {vdd}

* bandgap output with its source resistance, one bias block per pump
vbandgap bg 0 1.2
rbg1 bg vbg1 1k
rbg2 bg vbg2 1k
rbg3 bg vbg3 1k
xbias1 vbg1 vbn1 ibup1 ibref1 vcm1 vmid1 sd_ref1 vdd 0 bias
xbias2 vbg2 vbn2 ibup2 ibref2 vcm2 vmid2 sd_ref2 vdd 0 bias
xbias3 vbg3 vbn3 ibup3 ibref3 vcm3 vmid3 sd_ref3 vdd 0 bias

* the data pump's diodes on each bias block, as in the lane
xdata1 vss1 vss1 vss1 vdata1 ibup1 vdd 0 cp
xdata2 vss2 vss2 vss2 vdata2 ibup2 vdd 0 cp
xdata3 vss3 vss3 vss3 vdata3 ibup3 vdd 0 cp
vss1 vss1 0 0
vss2 vss2 0 0
vss3 vss3 0 0
vdata1 vdata1 0 0.9
vdata2 vdata2 0 0.9
vdata3 vdata3 0 0.9

* one pump per state: up alone, down alone, disabled with both inputs high
rup1 vdd up1 100
rdn1 0 dn1 100
ren1 vdd en1 100
x1 up1 dn1 en1 vc1 ibref1 vdd 0 cp_ref

rup2 0 up2 100
rdn2 vdd dn2 100
ren2 vdd en2 100
x2 up2 dn2 en2 vc2 ibref2 vdd 0 cp_ref

rup3 vdd up3 100
rdn3 vdd dn3 100
ren3 0 en3 100
x3 up3 dn3 en3 vc3 ibref3 vdd 0 cp_ref

* one swept vctrl, an ammeter per pump
vsweep vc 0 0.9
vm1 vc vc1 0
vm2 vc vc2 0
vm3 vc vc3 0

.control
set num_threads=1
dc vsweep 0.3 1.4 0.01

* convert to currents into vctrl
let iup = -1e6 * i(vm1)
let idn = 1e6 * i(vm2)
let leak = 1e9 * abs(i(vm3))
let mismatch = 200 * abs(iup - idn) / (iup + idn)

meas dc iup_lo find iup at=0.35
meas dc iup_mid find iup at=0.9
meas dc iup_hi find iup at=1.35
meas dc idn_lo find idn at=0.35
meas dc idn_mid find idn at=0.9
meas dc idn_hi find idn at=1.35
meas dc mismatch_max max mismatch from=0.35 to=1.35
meas dc leak_max max leak from=0.35 to=1.35

echo "iup_0v35_ua = $&iup_lo"
echo "iup_0v90_ua = $&iup_mid"
echo "iup_1v35_ua = $&iup_hi"
echo "idn_0v35_ua = $&idn_lo"
echo "idn_0v90_ua = $&idn_mid"
echo "idn_1v35_ua = $&idn_hi"
echo "mismatch_pct = $&mismatch_max"
echo "leak_na = $&leak_max"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
