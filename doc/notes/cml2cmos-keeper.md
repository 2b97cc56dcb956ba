# Cross-coupled keeper too strong

A cross-coupled inverter pair (nfet W=0.7 um) between the two inverter outputs overpowered the first inverters (nfet W=0.5 um). The pair latched and out and outb stopped toggling at every corner. The keeper is now at minimum width (nfet W=0.42 um, pfet W=0.84 um) against first inverters of W=1 and 4 um, which aligns the two outputs without hysteresis.
