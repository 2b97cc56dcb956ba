# Detector lock point against the decision clock

With both delay lines at 16 loads, the first transistor lane run at the typical corner locked with the data crossings at FF1's input 0.23 UI after the decision clock's crossing at the delay line's output. The lane carried 264 bits without error. The pd bench alone puts the detector's zero only 18 ps from the bit centre, so the offset comes from the paths around the detector in the lane (the data converter on the la's output and the detector's clock converter, against the decision pair's clock buffer), which the pd bench does not copy.

The first correction went too far. It was read at the delay line's output, and the detector's line was given 27 loads. Timed at the decision latches' own clock (clkp and clkn inside dec_pair), the lane then sampled 0.22 UI early of the eye centre at the typical corner and 0.36 UI early at the slow corner, still without errors. The eye is now always folded on the latches' clock, and the detector's line carries 19 loads, which puts the lock point near the centre at the typical corner with the decision line at code 16.

The detector's clock now passes through ck_replica, a copy of the decision pair's clock buffer with the latches' clock gates as its load, and the count was chosen again with the replica and the wire loads in place (see the note on the detector's count).
