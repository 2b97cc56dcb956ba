# Channel ladder impedance

A ladder with the skin branches (parallel R-L pairs) in series, the dielectric branches (series R-C) in shunt, no inductance or capacitance of its own, and the lossless T line behind it was checked with the Python cascade. Its image impedance was 158 ohm at 100 MHz and 110 ohm at 625 MHz, so its return loss was only 10 dB and its loss at 625 MHz was 3.5 dB rather than 4.0 dB.

The cause is that a ladder without the line's L and C has the impedance sqrt(R/G), and R and G of a real line hold no fixed ratio. Every section is distortionless instead: its shunt admittance is its series impedance divided by Z0 squared. The series pairs carry half of the skin and dielectric loss together, and each shunt R-C branch is the dual of one pair. The ladder then stays at 50 ohm and adds no bulk delay. In the same cascade the line alone has at least 25 dB of return loss up to 3 GHz. The DC resistance has no dual, because a shunt resistor would draw common-mode current.

Fitting the whole loss in one non-negative least-squares run stopped at the solver's iteration limit, and an unconstrained fit gave the lowest f branch a negative resistance. The sqrt(f) and f shapes are now fitted separately on scaled columns, and each fit holds to 0.1 % from 10 MHz to 30 GHz.
