# Margin bench time step and scan

The first margin bench took 73 CPU s a clock phase with the lane's 20 ps maximum step (14,071 time points over 288 bits), so a full search of about 19 phases came to 23 CPU minutes at the slow corner. Every corner of the trapezoid that drove the ring-buffer copy broke the time step, as did the data source's. The buffer copy is now driven by a clipped sine of the ring's shape, which has no corners, and the step may grow to 50 ps. A phase then takes 32 to 40 CPU s (about 7,300 points) on an idle machine.

The 50 ps step moves the early edge of the window by up to 5 ps. At the slow corner the 50 ps runs put it between 95 and 100 ps, and 20 ps runs at 95, 100, 105 and 110 ps put it between 100 and 105 ps. Both put the late edge between 850 and 855 ps. The window is therefore at most 0.006 UI wider than a 20 ps search would find.

The decision line costs about 40 % of each run (19 CPU s without it), mostly in its 31 switched loads and their inverters. It stays in the bench because it gives the decision pair the clock swing, common mode and edges that it sees in the lane. A search at the slow corner therefore takes about 12 CPU minutes, which is twice the figure in the architecture's CPU budget.

At the slow corner the phases with errors span only about 45 ps of the UI, so the first scan of five phases 160 ps apart found none. The bench then halves the scan step, up to three times (20 ps), and fails if the scan still finds no errored phase.
