* cp data pump currents over the vctrl range, leakage when disabled, and up/down ratio at the lock point

vdd vdd 0 {vdd}

* one pump per state: up alone, down alone, disabled with both inputs high
rup1 vdd up1 100
rdn1 0 dn1 100
ren1 vdd en1 100
x1 up1 dn1 en1 vc1 ibup1 vdd 0 cp

rup2 0 up2 100
rdn2 vdd dn2 100
ren2 vdd en2 100
x2 up2 dn2 en2 vc2 ibup2 vdd 0 cp

rup3 vdd up3 100
rdn3 vdd dn3 100
ren3 0 en3 100
x3 up3 dn3 en3 vc3 ibup3 vdd 0 cp

* 10 uA reference of the current rows
* The bias block's output follows the poly (8.7 uA at ss, 11.9 uA at ff), so these rows
* take the nominal reference and the lane-biased pump below gives the ratio.
iup1 ibup1 0 10u
iup2 ibup2 0 10u
iup3 ibup3 0 10u

* one swept vctrl, an ammeter per pump
vsweep vc 0 0.9
vm1 vc vc1 0
vm2 vc vc2 0
vm3 vc vc3 0

* pump biased as in the lane, bandgap through its source resistance
vbandgap bg 0 1.2
rbg bg vbg 1k
xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias

* up asserted first, the control block swaps it for down
vupsel upsel 0 {vdd}
rup4 upsel up4 100
vdnsel dnsel 0 0
rdn4 dnsel dn4 100
ren4 vdd en4 100
x4 up4 dn4 en4 vc4 ibup vdd 0 cp
vm4 vc4 vctrl 0

* filter on vctrl, its preset switch holding vctrl at vmid
rpre vdd preset 100
xlpf vctrl preset vmid vdd 0 lpf

.control
set num_threads=1
dc vsweep 0.3 1.4 0.01

* convert to currents into vctrl
let iup = -1e6 * i(vm1)
let idn = 1e6 * i(vm2)
let leak = 1e9 * abs(i(vm3))

meas dc iup_lo find iup at=0.35
meas dc iup_mid find iup at=0.9
meas dc iup_hi find iup at=1.35
meas dc idn_lo find idn at=0.35
meas dc idn_mid find idn at=0.9
meas dc idn_hi find idn at=1.35
meas dc leak_max max leak from=0.35 to=1.35

echo "iup_0v35_ua = $&iup_lo"
echo "iup_0v90_ua = $&iup_mid"
echo "iup_1v35_ua = $&iup_hi"
echo "idn_0v35_ua = $&idn_lo"
echo "idn_0v90_ua = $&idn_mid"
echo "idn_1v35_ua = $&idn_hi"
echo "leak_na = $&leak_max"

* lane-biased pump, up then down
op
let iup_lock = 1e6 * i(vm4)
let vlock = v(vctrl)
let vsupply = v(vdd)
echo "iup_lock_ua = $&iup_lock"
echo "vlock_v = $&vlock"

* keep the up current in a variable, since the next op starts a new plot
set iup_held = $&iup_lock
alter vupsel dc = 0
alter vdnsel dc = vsupply
op
let idn_lock = -1e6 * i(vm4)
let ratio = $iup_held / idn_lock
echo "idn_lock_ua = $&idn_lock"
echo "ratio = $&ratio"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc

.end
