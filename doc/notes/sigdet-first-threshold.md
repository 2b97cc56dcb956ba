# Signal detect threshold too high on the first cut

The first detector coupled dp and dn through 50 fF into a rectifier pair of 2 um by 0.5 um, and set its hysteresis with a low-Vt PMOS that shorted the hysteresis segment of the threshold string while a signal was present. On the sigdet bench at tt (2 mV steps of 64 bits) sig_det fell at 14 mVppd launched and rose again only at 24 mVppd, which misses the release row's 20 mVppd. The amplifier's output was already 450 mVppd at the release step, so most of the signal was lost in the coupling divider, and the switch's on-resistance, of the order of the 1.8 kohm segment it shorted, left about 13 mV of the intended 19 mV step of the reference.

The coupling capacitors are now 200 fF and the rectifier devices 4 um by 1 um. The reference device's gate is taken from either tap of the string by two small PMOS switches, which carry no DC current, so the hysteresis is set by the resistor ratio alone. The string was re-tapped from the measured slope of the rectified signal against the launched swing (about 2 mV a mVppd between 8 and 15 mVppd at tt).
