# Margin bench time step and scan

The first margin bench took 73 CPU s a clock phase with the lane's 20 ps maximum step (14,071 time points over 288 bits), so a full search of about 19 phases came to 23 CPU minutes at the slow corner. Every corner of the trapezoid that drove the ring-buffer copy broke the time step, as did the data source's. The buffer copy is now driven by a clipped sine of the ring's shape, which has no corners, and the step may grow to 50 ps. A phase then takes 32 to 40 CPU s (about 7,300 points).

The 50 ps step moves the early edge of the window by up to 5 ps. At the slow corner the 50 ps runs put it between 95 and 100 ps, and 20 ps runs at 95, 100, 105 and 110 ps put it between 100 and 105 ps. Both put the late edge between 850 and 855 ps. The window is therefore at most 0.006 UI wider than a 20 ps search would find.

The decision line costs about 40 % of each run (19 CPU s without it). Most of its 148 transistors are in its 31 switched loads and their inverters. It stays in the bench because it gives the decision pair the clock swing, common mode and edges that it sees in the lane. With other simulations sharing the machine, a search took 13.4 CPU minutes at the slow corner (19 runs), 19.8 at the typical corner (27 runs) and 21.0 at the fast corner (16 runs). The fast corner needs about 5.3 Newton iterations a time point against 3.8 at the slow corner, so each run there takes about 75 CPU s. Every corner is therefore two to three times the figure in the architecture's CPU budget.

The phases with errors span only 40 to 50 ps of the UI at every corner, about the spread of the data crossings at the latch input. The first scan of five phases 160 ps apart therefore found none at the slow corner, and the second one (80 ps) found none at the typical corner either. The bench halves the scan step up to three times (down to 20 ps) while every phase is error-free, and fails if the scan still finds no errored phase.

With the 63-wire line at code 32, whose 285 transistors are nearly twice the 31-wire line's, the search at the typical corner took 27 runs and 64.7 CPU minutes (108 to 172 CPU s a run), on a machine that ran other simulations at a load of about ten. Its window ran from 400 to 1150 ps (0.9375 UI), that is, the window of the 31-wire line at code 16 (210 to 955 ps) moved 612 ps earlier, modulo a UI. That is the difference of the two lines' delays at those codes in the delay bench (1359 against 747 ps). The sense bench's fixed phase moved with it, from 582.5 to 775 ps. The slow and fast corners were not run with the new line.
