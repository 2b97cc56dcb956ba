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

.ends la
