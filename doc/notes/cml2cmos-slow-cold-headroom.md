# Converter starved at the slow cold corner

At ss, -40 C and 1.71 V the conv bench measured 782 ps of delay (818 ps at 0.4 Vppd) and 65 ps of skew between out and outb, against 252 ps and 2.4 ps at the typical corner. Each self-biased amplifier stacks a PMOS diode and the NMOS tail across the supply, because the tail gate sits on the diode's gate. With standard PMOS loads the two thresholds alone come close to 1.71 V at -40 C in the slow process, so the tail ran near threshold and the mirror output slewed slowly. The locked corners did not show it, because the slow one is hot and the cold one is fast.

The mirror loads are now pfet_01v8_lvt (W=3 L=0.35, the shortest the kit allows for that device), which leaves the tail about 0.3 V more gate drive. The balanced output then sits higher, so the first inverters' NMOS went from 1 um to 0.9 um to keep out and outb aligned. At the slow cold corner the converter now gives 328 ps, duty 50.0 % and 0.4 ps of skew. Each converter draws about 65 uA more at the typical corner.
