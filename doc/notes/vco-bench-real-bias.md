# vco bench on the lane's bias block

The vco bench used to bias the ring from an ideal current source, a 1.2 V reference forced across a narrow res_high_po and copied into a unit diode on vbn. It reported more band coverage than the ring has in the lane, and it swept four bands over twelve control voltages with a 36 ns run at every point, which cost about 17.5 CPU minutes a corner.

## Testbench

The ring is now biased from the bias block, with vbg driven from a 1.2 V source through 1 kohm and 10 pF as in the lane benches, and the pumps' reference diodes on the block's current outputs. The band and rate bits come through the logic's 200 ohm. You will find the lane's loads on the outputs: the input stage of each delay line with its second stage behind it on I, the Q converter on Q, and the estimated wire loads of the lane. The two input stages time the ring within 0.04 % of the two whole delay lines at the typical corner, at an eighth of their CPU time.

The ring runs continuously within each transient while piecewise-linear sources walk vctrl, the band and the rate through a list of segments, so a run pays for the start from its operating point only once. A frequency is timed over a few whole periods after a settling wait. The control path settles with a time constant of about 2.2 ns after a step of vctrl (1.35 V to 0.35 V at the typical corner), so a point that follows a step of 0.5 V or a band change waits 10.5 ns, which keeps it within 0.1 % of its settled value.

| Run | What it does | Figures |
|---|---|---|
| scan | every band at both rates, vctrl at 0 V and at vdd, swing and rough frequency | osc_all, swing_min_mvppd |
| bands | the two bands nearest each target at 0.35, 0.85 and 1.35 V | cover_pct, cover_1g0625_pct, band_625, band_531 |
| lock | each rate's band 30 mV either side of its lock point | vctrl_625_v, vctrl_531_v, kvco_mhz_per_v |
| supply | 50 mV down in 2 ns at the 625 MHz lock point, then back up, vctrl through 8.2 kohm and the ripple capacitor | supply_mhz_per_v, supply_kvco_ratio, idd_ma, iq_phase_deg |
| temperature | the 27 C lock point's vctrl held at -40 C and at 95 C (and the 27 C lock point itself at a corner away from 27 C) | temp_dev_pct |
| latched | every stage held with p = n, high and low in turn, released 50 ps into the run | start_latched_ns |
| ramp | vdd from 0 V in 1 us, the bandgap following it up to 1.2 V, vctrl at 0 V, band and rate at reset | start_ramp_ns |

The supply figure is the move of the frequency over the 8 periods that start at the step, against the 8 periods before it, per volt. The worse of the two steps is printed. The start time counts from the release or from the end of the ramp to the fifth swing beyond +0.25 V and -0.25 V differential on I. Only the latched run holds any node, through switches that are open in every other run, and no run has an initial condition.

## Coverage from the bias block

The table compares the same bench with the bias block and with the former ideal source, both on the ring of the first lane.

| Corner | Band | Ideal source | Bias block | Difference |
|---|---|---|---|---|
| tt_27C_1v80 | 1 | 10.03 % | 8.04 % | 1.99 points |

## CPU time

| Corner | Ring | CPU time |
|---|---|---|
| tt_27C_1v80 | first lane, kicked | 255 s |

With `option klu` the bench gave the same figures at the typical corner to the printed digits and took 229 s against 255 s on the same loaded machine. The gain is within what the machine's load moves, and an operating point can fail under KLU, so the bench keeps the default solver.
