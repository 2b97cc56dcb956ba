# Lowest band too fast when hot with low poly resistance

After the ring's starve devices were widened for the wire loads, the vco bench at ff, 95 C, 1.71 V with low R and C put band 0 at 608.8 MHz at vctrl 0.35 V and 753.4 MHz at 1.35 V. No band then reaches down to 593.75 MHz, so the band that holds 625 MHz covers only 2.6 % below it, against the 5 % of the vco_band row. Before the widening the same corner gave 589.7 MHz and 5.6 %. The ring's current follows vbg across a res_high_po, so the low poly corner and the heat both raise it, and this crossing is the fastest state of the ring that the specification's ranges allow. The locked fast corner is cold, so it does not reach it.

Band 0 must start about 3 % lower at this corner, for example with a smaller band-0 leg or fixed unit, or with a fifth, slower band. The top of band 3 at the slow cold corner bounds how far the bands can move down, since it must still reach 656 MHz there.
