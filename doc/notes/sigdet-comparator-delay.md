# Signal detect comparator slow near its trip point

With a 6 uA first stage and a 2 um by 2 um second-stage input on o1, the comparator needed a few mV of overdrive for tens of ns before sig_det moved. On the sigdet bench at tt (16-bit steps) it flipped low only when the rectifier was 3.3 mV below the reference and high only 3 to 5 mV above it, so the stepped sweep read about 3 mVppd more hysteresis than the tap resistors give, with assert at 7 and release at 16 mVppd launched.

A first fix doubled the tail to 12 uA and shrank the second-stage input to 1 um by 1 um. That device then no longer matched the 2 um by 2 um mirror diode in Vt, and the comparator gained a systematic offset of about 8 mV. Near the trip sig_det also paused at the threshold of the inverter that drives the lower tap's switch. The upper tap's switch turns off first, and its charge injection kicked vsel, and with it the reference, against the flip. sig_det was read at 0.96 V at the end of a step, which the measurement refuses.

The second-stage input is back to 2 um by 2 um, the tail stays at 12 uA, and vsel carries 200 fF of MIM to swamp the switches' injection.

In the first mismatch sample the comparator's offset was about -5 mV, and with the rectifier falling by about 0.15 mV a ns, o2 crossed the inverter's threshold over some 20 ns. sig_det read 1.15 V at the end of the 5 mVppd step, which the measurement refuses, and a slow edge like that into the logic's synchroniser is a hazard of its own. The output inverter is now a Schmitt trigger, with trips at 0.58 V and 1.17 V on o2, so sig_det cannot rest between the rails, and the tap switch then adds its step of the reference in the same direction. Its edges still take 1 to 3 ns from 10 to 90 % while o2 drifts slowly through a trip (design note on the sigdet bench's cost).

The release figure still carries the comparator's delay. At ss_95C_1v71 the filtered rectifier crosses the upper tap's reference near 15 mVppd launched on the rising sweep, but sig_det rose only at 19 mVppd, where the rectifier stood 5.4 mV above the reference (sigdet bench, schematic, 16-bit steps). The release row passes there with 1 mVppd to spare. A faster first stage (a 24 uA tail) or longer steps would bring the figure nearer the static crossing, and neither was tried.
