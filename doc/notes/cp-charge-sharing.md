# Charge sharing with switches in series

A pump that opens its sources in series (at the drain or the source) leaves the source's drain or source node to drift to a rail while off. An estimate for the first sizing (about 20 fF on that node, 0.9 V of swing) gave about 18 fC per pulse, against 4 fC of wanted charge in a 400 ps Error pulse at 10 uA. That would have moved the zero of the detector by more than a UI and made it depend on vctrl.

The sources now run continuously and are steered between vctrl and a dump node. Two followers, one with an NMOS and one with a PMOS input pair, hold the dump at vctrl over 0.35 V to 1.35 V, and 0.8 pF of MIM on the dump absorbs the steered current. This was chosen from the estimate, and the series-switch pump was not simulated.
