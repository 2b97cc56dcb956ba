# vco bench on the lane's bias block

The vco bench used to bias the ring from an ideal current source, a 1.2 V reference forced across a narrow res_high_po and copied into a unit diode on vbn. It read more band coverage than the ring has in the lane. It also swept four bands over twelve control voltages with a 36 ns run at every point, which cost about 17.5 CPU minutes a corner.

## Testbench

The ring is now biased from the bias block, with vbg driven from a 1.2 V source through 1 kohm and 10 pF as in the lane benches, and the pumps' reference diodes on the block's current outputs. The band and rate bits come through the logic's 200 ohm. The outputs carry the lane's loads: the input stage of each delay line with its second stage behind it on I, the Q converter on Q, and the estimated wire loads of the lane. The two input stages time the ring within 0.04 % of the two whole delay lines at the typical corner, at an eighth of their CPU time.

Each run starts the ring once from its operating point, with vctrl at vdd where a ring starts soonest, and then walks vctrl, the band and the rate through a list of segments. The run pauses wherever the next segments depend on what it has timed, and resumes with them appended to the sources. A frequency is timed over a few whole periods after a settling wait. The first lane's control path settled with a time constant of about 2.2 ns (1.35 V to 0.35 V at the typical corner), but the regulated ring still read one point 1.2 % apart after 10.5 ns, depending on the point before it (band 5 at 0.35 V, ss_95C_1v71). Each band point therefore waits 20 ns, and the points about the lock point wait 16 ns after a band or rate change and 10 ns after a 60 mV step.

| Run | Segments | Figures |
|---|---|---|
| scan | every band at both rates, vctrl at 0 V and at vdd, turned round at each band | osc_all |
| bands and supply | the three bands nearest each target at 0.35 V and 1.35 V, then 30 mV either side of each lock point (again about the new estimate, up to four times, where the lock point falls outside), then the supply step at the 625 MHz lock point | cover_pct, band_625, vctrl_625_v, kvco_mhz_per_v, cover_1g0625_pct, band_531, vctrl_531_v, supply_mhz_per_v, supply_kvco_ratio, idd_ma, iq_phase_deg |
| 27 C | three points 0.15 V apart about the corner's lock point, at a corner away from 27 C | |
| -40 C and 95 C | the 27 C lock point's vctrl, held | temp_dev_pct |
| latched | every stage held with p = n, at the ring's supply and at ground in turn, released 50 ps into the run | start_latched_ns |
| ramp | vdd from 0 V in 1 us, the bandgap following it up to 1.2 V, vctrl at 0 V, band and rate at reset | start_ramp_ns |

The supply is stepped down by 50 mV in 2 ns and, 32 ns later, back up. For the step, vctrl is driven through 8.2 kohm with the filter's ripple capacitor, because C1 holds vctrl through R1 at the ring's rate. The figure is the move of the frequency over the 8 periods that start at the step against the 8 periods before it, per volt, and the worse step is printed. With no step at all the same measure reads 0.85 MHz/V at the typical corner (0.006 of Kvco), which is its resolution.

A start time counts from the release or from the end of the ramp to the fifth swing beyond +0.25 V and -0.25 V differential on I. Only the latched run holds any node, through switches that are open in every other run, and no run has an initial condition. A run that starts from the operating point waits in steps of 10 ns for three swings. If the ring is still at its operating point after 20 ns, which a draft of the regulated ring did at 95 C, the run starts again from a 100 ns supply ramp and waits up to 120 ns after it. If the ring has not started by then, the run's figures are not printed and its rows fail.

## Coverage from the bias block

The table compares the same bench with the bias block and with the former ideal source, both on the ring of the first lane with a kick on its first stage. With the ideal source the new bench reads the old bench's coverage within 0.03 points at all three corners.

| Corner | Band | Ideal source | Bias block | Difference |
|---|---|---|---|---|
| tt_27C_1v80 | 1 | 10.03 % | 8.04 % | 1.99 points |
| ss_95C_1v71 | 2 | 7.75 % | 6.73 % | 1.02 points |
| ff_n40C_1v89 | 0 | 13.05 % | 10.74 % | 2.31 points |

## CPU time

The bench prints its own CPU time (cpu_s), read from /proc at its end. The figures below were taken on a machine loaded to about 8 to 11 runnable jobs on 8 cores, with two runs of the bench at a time, so an idle machine will read less.

| Corner | Ring | CPU time |
|---|---|---|
| tt_27C_1v80 | regulated ring | 236 s, and 287 s alone on its latest schematic |
| ss_95C_1v71 | regulated ring, band points after 10.5 ns | 209 s |
| ff_n40C_1v89 | regulated ring, band points after 10.5 ns | 372 s |

The fast cold corner is above the 5 CPU minutes that the bench may take, and the typical corner is close to them on the ring's latest schematic. The 20 ns band points should add about 40 s at the fast cold corner. The scan and the supply ramp are the longest runs, and both cost more as the ring runs faster. The old bench took about 17.5 CPU minutes a corner on an idle machine.

With `option klu` the bench gave the same figures on the first lane's kicked ring at the typical corner to the printed digits, and took 229 s against 255 s on the same loaded machine. On a draft of the regulated ring, the ring left its operating point within 43 ns in band 0 at 0 V under the default solver but not within 120 ns under KLU, and every figure changed. The start from a balanced operating point rests on rounding, so the bench keeps the default solver.
