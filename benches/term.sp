Input termination differential resistance

* termination under test
x1 padp padn vcm 0 rx_term

* centre tap held by the bias through its divider resistance
vtap tap 0 1.3
rtap tap vcm 10k

* differential drive, 50 ohm per leg, pad capacitance left out
vdrivep sp 0 dc 1.3 ac 0.5
vdriven sn 0 dc 1.3 ac 0.5 180
rsourcep sp padp 50
rsourcen sn padn 50

.control
set num_threads=1

* measure the impedance at the half-rate frequency
ac lin 1 625meg 625meg
let vdiff = v(padp) - v(padn)
let idiff = (i(vdriven) - i(vdrivep)) / 2
let zdiff = vdiff / idiff
let rdiff = real(zdiff)
let xdiff = imag(zdiff)
echo "rdiff_ohm = $&rdiff"
echo "xdiff_ohm = $&xdiff"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
