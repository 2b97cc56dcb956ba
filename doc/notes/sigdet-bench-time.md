# Signal detect bench run time

The bench drives the real front end with the decision pair clocked through its delay line, as the sense bench does, and this costs about 0.44 CPU s a bit at tt. The first sweep, 22 steps of 64 bits, took 10.4 CPU minutes for one run, and 35 steps of 24 bits still took 6.7 CPU minutes, which is too long for 16 mismatch samples and three corners.

The sweep now uses 1 mV steps of 16 bits over 3 to 15 mVppd falling and 4 to 22 mVppd rising, after four settling steps at 30 mVppd, which is 576 bits. The rectifier's filter was cut to about 3 ns for it, so the rectified level settles within about five bits, and sig_det is read two bits before each step ends. The decision pair stays clocked, because its kickback on dp and dn is common mode and a max-follower rectifier responds to common mode as it does to signal.

At ss_95C_1v71 sig_det first rose only in the third step of the sweep, with two settling steps of 16 bits, because the comparator leaves its operating point slowly, deep on the low side. The bench now holds 30 mVppd for four steps (64 bits) before the falling sweep.

The design note on the sigdet bench's cost describes the shorter sweep that replaced this one.
