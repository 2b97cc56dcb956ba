* Limiting amplifier

* Stages are whole la_stage cells wired in parallel, two, two and three
* toward the load. Keep them as separate instances, not m=2 or m=3: outside
* its hsa mode ngspice then drops the multipliers of the devices inside.
.subckt la inp inn outp outn vbn vdd vss

* first stage
x1a inp inn mid1p mid1n vbn vdd vss la_stage
x1b inp inn mid1p mid1n vbn vdd vss la_stage

* second stage
x2a mid1p mid1n mid2p mid2n vbn vdd vss la_stage
x2b mid1p mid1n mid2p mid2n vbn vdd vss la_stage

* output stage
x3a mid2p mid2n outp outn vbn vdd vss la_stage
x3b mid2p mid2n outp outn vbn vdd vss la_stage
x3c mid2p mid2n outp outn vbn vdd vss la_stage

* offset loop, a low-pass of the output steering current out of the first stage's loads
xoffset outp outn mid1p mid1n vbn vss la_offset

* estimated wire load: 80 um of met2 from the output stage to the offset loop beside the first stage
cwireoutp outp vss 15f
cwireoutn outn vss 15f

* estimated wire load: 20 um of met2 from the loop's pair to the first stage's loads
cwirefbp mid1p vss 3.6f
cwirefbn mid1n vss 3.6f

.ends la
