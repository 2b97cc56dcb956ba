# Lane time step

With a 10 ps maximum step, a 70 ns clock-path run of the whole lane took about 9 CPU minutes (7193 time points), which put a lane run near an hour. The roughly 1,000 kit transistors cost about 14 ms an iteration, and the lane sat at the step limit.

The bench now lets the step grow to 50 ps. The same run took 2.5 minutes (1740 points), and the ring's frequency agreed with the 10 ps run to 10 kHz (0.002 %). Edges of 60 to 150 ps are still followed by the truncation-error control.

With the ring's wire loads and its wider starve devices, the 50 ps step no longer held the ring's frequency. On the lane's own clock-path run at the model's vctrl, the ring ran 0.20 % slow at the slow corner and 0.41 % fast at the fast corner, against 0.02 % at the typical corner, while the block measurements (20 ps step) put the lock point within 0.05 % of 625 MHz. At 0.4 % the loop must move C1 by about 14 mV, which takes longer than the 300 settling bits, and the lane then sampled with a static offset from its proportional path. At an intermediate state of the circuits a ring-only deck at 50 ps ran 0.245 % slow against 10 and 20 ps, which agreed within 5 ppm. The lane now takes the 20 ps step of the block measurements, which costs about a third more CPU time (15.1 against 11.2 CPU minutes for a lane at the typical corner).
