# Trained code further off centre than one step

The jitter budget was planned with the trained code at most one step (31 ps at the slow corner) from the centre of the window. At the slow corner the model's sampling instants sit 37.7 ps late of the eye's centre at code 17 (model margins 0.515 UI early and 0.421 UI late), which is 1.4 steps. The sequencer takes the middle code of the run of clean codes (4 to 30), but the delay line's steps average 27.5 ps from code 4 to 17 and 21.7 ps from 17 to 30. The middle code therefore lies 40 ps late of the middle of the window in delay, give or take 12 ps for where the two edges fall within their steps. At the fast corner, the transistor lane started from the model's code 15 samples 79.6 ps early of its eye's centre (lane margins 0.370 UI early and 0.569 UI late), which the model does not show (9.3 ps).

The budget now charges the measured offset at the trained code rather than one step. This is 0.094 UI at the slow corner from the model, and 0.199 UI at the fast corner when the lane's run is given with `--lane`. The budget still closes at every corner, with at least 0.35 UI of slack against the clock phase margin. To centre the code in delay, the sequencer would need the line's delay table, which the logic does not hold.
