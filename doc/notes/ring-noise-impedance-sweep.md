# Ring noise: impedance and noise sweeps on different points

The first run of the ring's noise bench stopped at the typical corner after both small-signal runs had finished. The stage's output noise comes from a `noise` sweep and its output impedance from an `ac` sweep over the same decade points (10 a decade, 1 MHz to 20 GHz), and the bench divided one by the other point by point after checking that the frequencies agreed. ngspice steps the `ac` sweep by repeated multiplication, so its points drift from the `noise` sweep's by up to 0.05 % at 10 MHz, and the check refused them.

The impedance is now interpolated on logarithmic axes onto the noise run's frequencies, and the bench refuses an impedance run that does not span them. A test holds a drifted impedance sweep to the known current.

At the typical corner the stage's output current noise is 3.1, 2.8 and 3.1 pA/sqrt(Hz) at 62.5 MHz, 625 MHz and 6.25 GHz, and 8.1 pA/sqrt(Hz) at 1 MHz, where flicker noise dominates. The bench takes the density at the ring's frequency, which leaves the flicker noise out.
