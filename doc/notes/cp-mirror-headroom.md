# Pump mirror headroom at 1.71 V

With the up source at W=4 L=1 the pump delivered 9.59 uA at vctrl = 1.35 V at the slow corner, 4 % short, because the mirror needed most of the 0.36 V left above vctrl. The down source at W=2 L=1 moved from 4.77 to 5.22 uA over the range. The sources are now W=20 L=2 (up) and W=4 L=4 (down), which hold 9.79 to 9.95 uA and 4.88 to 5.04 uA from 0.35 V to 1.35 V at 1.71 V.

For matching, the sources were later lengthened at the same W/L, to units of W=20 L=4 (up) and W=4 L=8 (down). The design note "Data pump ratio from one reference" gives their figures.
