# Short clock-path runs and a slow band

With the wire loads in place, the first lane run at the typical corner measured band 1 at vmid at 654 MHz, 4.6 % above 625 MHz, so the band search went on to band 0. Band 0 ran at about 560 MHz, and the short clock-path run (30 ns, of which the first 8 ns settle) held only 11 whole periods, one short of the 12 it times. The bench stopped with an error before it had chosen a band.

The short run is now 40 ns long, which holds 12 whole periods of any ring above about 400 MHz. The slowest band that the search can reach at the slow corner runs above that.
