# Decision pair: latches did not hold

The first cut of the CML latch used a 3 um cross-coupled pair beside a 4 um input pair and a 4 um clock pair. In the PRBS7 bench every latch followed the data in both clock phases, so FF1 and FF2 acted as plain amplifiers and the outputs carried each bit straight through. An operating point with the clock in the hold state and the data at zero showed why: with a 3 um cross pair the two stable states were only 0.17 V apart, and with 2 um the latch had a single balanced state. The cross-pair loop gain was below one once the few percent of tail current left in the input pair was counted.

The cross pair was widened to 6 um, which gives 0.36 V between the stable states, and the clock pair to 8 um, which halves the current left in the input pair during hold. The latches then hold and the outputs reach the full 0.8 Vppd.
