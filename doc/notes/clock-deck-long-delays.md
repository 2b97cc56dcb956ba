# Clock-path delays longer than a ring period

The clock-path deck of the block measurements timed each delay as the time from a ring crossing to the next crossing of the clock in the same direction. With the 63-wire line, the decision clock lags the ring by up to 2.14 ns at code 63 at the slow corner and the detector's clock by 1.95 ns, more than the 1.6 ns period, so that rule returned the delay less one period (57 ps in place of 1657 ps for the detector's clock at the typical corner).

The deck also stepped the code every 2.4 ns and timed every ring crossing from 0.8 ns after each step. An edge that entered the line shortly before the next step passed the next switched load after it had changed, and took part of the next code's delay.

The deck now writes every loaded tap of both lines, and each edge is followed from the ring through the taps to the clock, one stage at a time, so no hop is longer than a period. An edge is kept for code k only if loads 0 to k - 1 were in and the others out as it passed their taps, with none switched within 200 ps of its passing. The 2.4 ns steps still leave a clean rising and falling edge at every code, because adjacent loads sit on adjacent taps. The deck covers 64 codes in 164.6 ns and took 347 to 401 CPU s at the three corners (KLU, with other simulations sharing the machine).
