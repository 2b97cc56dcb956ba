Lane bias currents, voltages and start-up

* bias under test, supply ramps from zero in the transient
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
x1 vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias

* bandgap output with its source resistance
vbandgap bg 0 1.2
rbandgap bg vbg 1k

* unit tail device at vbn, drain held at 0.6 V
vunit dunit 0 0.6
xunit dunit vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* unit tail device at the edge of saturation
vedge dedge 0 0.25
xedge dedge vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* charge pump reference diodes, as in the pump
vload vddload 0 {vdd}
vup vddload upsense 0
xpumpup ibup ibup upsense upsense sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vref vddload refsense 0
xpumpref ibref ibref refsense refsense sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* termination on the centre tap, pads open
xterm padp padn vcm 0 rx_term

.control
set num_threads=1

* check the operating point
op
let iunit = -i(vunit) * 1e6
let iedge = -i(vedge) * 1e6
let iup = i(vup) * 1e6
let iref = i(vref) * 1e6
let ibias = -i(vsupply) * 1e6
let vcmop = v(vcm)
let vmidop = v(vmid)
let vmidref = v(x1.vmidr)
let vbnop = v(vbn)
echo "iunit_ua = $&iunit"
echo "iedge_ua = $&iedge"
echo "ibup_ua = $&iup"
echo "ibref_ua = $&iref"
echo "vcm_v = $&vcmop"
echo "vmid_v = $&vmidop"
echo "vmid_divider_v = $&vmidref"
echo "vbn_v = $&vbnop"
echo "ibias_ua = $&ibias"

* ramp the supply from zero and check the unit current at the end
tran 2n 3u
meas tran ibegin find i(vunit) at=10n
meas tran iend find i(vunit) at=3u
meas tran vbnpeak max v(vbn)
let startbegin = -ibegin * 1e6
let startup = -iend * 1e6
echo "startup_begin_ua = $&startbegin"
echo "startup_ua = $&startup"
echo "vbn_peak_v = $&vbnpeak"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
