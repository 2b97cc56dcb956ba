# Detector reset delay and its blind window

The first detector delayed its reset through two long-channel inverters (L = 0.5 um), which gave up and dn pulses of 0.48 ns at the fast corner and 0.84 ns at the slow corner. A reference edge that arrives while the reset is high is lost, so the detector is blind for about a tenth of the 6.4 ns reference period at the slow corner. In the first reference-loop run the ring started 2.6 % fast, and each time the phase error wrapped, the lost edge turned one period into a full-length up pulse, a jump of about 70 mV on vctrl against the pull-in.

The delay inverters are now minimum length. The pulses are 0.28 ns at the fast corner and 0.49 ns at the slow corner, still well above the time the pump's gating and switches need, and the pfd bench shows no dead zone down to 2 ps at every corner.
