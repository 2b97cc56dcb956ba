# Lock point timed again at the slow corner

With the eight-band ring the block measurements at ss_95C_1v71 chose band 5 and estimated its lock point at 0.8658 V from the points timed about vmid, which run for 6 periods each and read about 0.6 % high. The two fine points timed for 32 periods at 0.8408 and 0.8908 V then did not bracket 625 MHz, and the lock point (0.8292 V) lay between the fine point at 0.8408 V and the coarse point at 0.8 V. The table bent there, its slope read 168 MHz/V against the 98.2 MHz/V of the fine points, and the model, which settled at 0.833 V, gave a jitter-transfer bandwidth of 4.02 MHz, above the 3 MHz of the row.

The block measurements now time the chosen band again, for 32 periods at 25 mV either side of the extrapolated lock point, whenever the first fine points miss it, and merge those points into the table in place of the coarse ones near them. The other lock-point decks (clock paths, detector, pumps, filter, control delay and supply step) keep the first estimate, and the parameter file says how far it lay from the lock point (36.4 mV at ss_95C_1v71). This costs one more ring deck of two points, about a CPU minute, only where it is needed.

At ss_95C_1v71 the table then runs 622.5 and 627.5 MHz at 0.8042 and 0.8542 V, the model settles at 0.829 V in band 5, and it gives 98.4 MHz/V there, 2.20 MHz of jitter-transfer bandwidth, 0.26 dB of peaking and 0.516 UIpp of tolerance (model on the measured set in tests/cases, `make model-params` of this ring). The typical and fast corners bracketed the lock point at the first try.
