# Lane time step

With a 10 ps maximum step, a 70 ns clock-path run of the whole lane took about 9 CPU minutes (7193 time points), which put a lane run near an hour. The roughly 1,000 kit transistors cost about 14 ms an iteration, and the lane sat at the step limit.

The bench now lets the step grow to 50 ps. The same run took 2.5 minutes (1740 points), and the ring's frequency agreed with the 10 ps run to 10 kHz (0.002 %). Edges of 60 to 150 ps are still followed by the truncation-error control.
