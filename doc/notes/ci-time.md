# CI time above its aim

The clean-clone CI run of 18cec37 took 67 minutes on 8 cores against an aim of 30. For its first 40 minutes another CI run and two lane runs shared the machine, so the figure is high, but the run alone would still take about 50 minutes.

The lane bench sets the floor. Each corner is one process of 30 to 36 CPU minutes (about 9 of block measurements, then the transistor lane), and the three corners cannot be split further, so the sign-off of hilock.toml cannot end before about 40 minutes of wall time after the build. The flow bench (about 17 minutes on two cores) started about 36 minutes after the CI run began, once signoff had a free slot, and so ended near the lanes. The planted filter slip reruns the model bench at three corners after the rows, about 11 more minutes.

The decision bench was cut from about 35 to about 4 CPU minutes a corner (design note on the decision bench's run time), which took the drawn pair's and the crossed sign-off runs off the critical path. What is left to try is a shorter lane: the block measurements repeat those of the model bench at the same corner, and the 300 bits of pull-in could shrink if the start from the model's vctrl is close enough. Neither was changed.
