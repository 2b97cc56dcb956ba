# Ring regulator

This note records the regulated ring that was tried and not adopted (design note "Regulated ring not adopted"). Its figures come from that ring's schematic, which the lane does not use. The lane's ring is described in the notes on its eight bands and its start-up detector.

The ring, its bias mirrors, the band diodes and the start-up detector run from vreg, a rail made inside the cell from vbg. A differential pair (MR2, MR3) compares vbg with 6/7 of vreg and steers a 150 uA tail from vbn into a PMOS diode (MR4). The pass device (MR6) mirrors that diode twenty times and feeds vreg through a cascode (MR7), whose gate sits 0.1 V below a diode (MR8) at the cascode's own current density, so the pass device keeps about 0.1 V across it. 36 pF of MIM on vreg is the loop's only low-frequency pole, so the loop needs no other compensation, and it carries the ring through the first nanoseconds of a supply step. Because the pass gate hangs on a diode from vdd, the pass device's gate-source voltage holds when vdd steps.

The pair sees unequal currents at the ring's load, so vreg settles above 7/6 of vbg (1.40 V), at 1.37 to 1.49 V over the bands and vctrl at the locked corners, and falls as the ring's current rises. The regulator and its reference draw 150 uA (tail), 50 uA (cascode bias) and 10 uA (divider) from vdd, 0.21 mA in all.

The I and Q buffers stay on vdd. Their 1 kohm loads set the output common mode against vdd as the delay lines and the Q converter expect it, their 0.8 mA would more than double the pass device, and the ring's frequency does not depend on their supply. The native follower on vctrl also keeps its drain on vdd, because its source reaches about 1.5 V at vctrl 1.35 V, which is above vreg. A 3 kohm and 3.6 pF filter on its drain delays a supply step there by about 10 ns.

## Measured

Schematic of the cell, lumped 40 fF and 20 fF loads on the I and Q outputs instead of the lane's delay lines and converter, vdd stepped by 50 mV in 2 ns at 60 ns with vctrl held near the corner's lock point. The move is the frequency over the eight periods after the step against the same periods of a run without the step. Kvco is the band's mean slope from vctrl 0.35 to 1.35 V.

| Corner | Band, vctrl | Ring | Move up | Move down | Kvco | Worst move / Kvco | vreg move |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0, 0.99 V | 622.8 MHz | 20.9 MHz/V | 26.7 MHz/V | 183 MHz/V | 0.15 | +1.6 / -2.3 mV |
| ss_95C_1v71 | 3, 0.90 V | 631.9 MHz | 43.6 MHz/V | 63.8 MHz/V | 100 MHz/V | 0.64 | +3.2 / -4.8 mV |
| ff_n40C_1v89 | 0, 0.53 V | 597.1 MHz | 8.3 MHz/V | 9.3 MHz/V | 228 MHz/V | 0.04 | +0.7 / -0.8 mV |

The first lane's ring moved 84, 238 and 25 MHz/V at the same corners. Only the fast cold corner meets the 0.08 of Kvco that the ring must meet. At ss, 95 C and 1.71 V the regulator has 0.22 to 0.34 V of headroom. With the regulator's reference taken from vdd instead of vbg (the planted fault), vreg follows the step by 29 to 31 mV and the ring at tt moves 126 and 145 MHz/V, 0.79 of Kvco.

The loop does not ring. At ss_95C_1v71 in band 3, vreg rose from 1.4566 to 1.4613 V after the +50 mV step and peaked 0.6 mV above its settled value. When vctrl was stepped from 0.35 to 1.35 V in 1 ns, the ring's current rose and vreg fell to 1.3896 V without undershoot.

## Why it misses

At ss, 95 C and 1.71 V (band 3 at vctrl 0.9 V, with the earlier start-up stacks and the same regulator) a step of +50 mV raised the pass current by 8.8 uA (1.2 %) while the diode current fell by 1.3 uA, so the cascode does not hold the pass drain: with vreg at 1.41 V only 0.3 V is left for two devices, and one of them leaves saturation. vreg then moves by 4 mV, and the ring moves by about 700 MHz/V of vreg, because at 1.5 V its stages are partly limited by headroom rather than by their starve current.

## Attempts

| Change | Result |
|---|---|
| Native NMOS follower with its gate on vbg | The 3.3 V native has its body on vss. With 1.1 V on its source it needs about 0.4 V of gate-source voltage at 0.5 mA, so vreg would be about 0.8 V, too low for the ring. Not built. |
| Standard pfet_01v8 pass and diode | Their threshold near 1 V left the pass without headroom, and vreg sat at 1.71 V at tt. The regulator's PMOS devices are lvt. |
| vreg 1.4 V with the ring unchanged | The standard PMOS switches limited the stage current. Band 1 ran 458 to 486 MHz over vctrl 0.35 to 1.35 V at tt, and Kvco fell to 27 MHz/V. |
| Pass without cascode, vreg 1.5 V | 31.9 and 41.1 MHz/V at ss, 95 C against 19.2 and 25.4 MHz/V with the cascode, with the first ring's starve widths. |
| Pass drain given 0.15 to 0.2 V, cascode and pass at L=1 | The cascode left saturation, 76 to 132 MHz/V at ss, 95 C. |
| Pass at L=1 without cascode, or twice the pass width | 49 to 74 MHz/V at ss, 95 C, no better than the cascode. |
| Differential pair at L=2 | 52 and 75 MHz/V at ss, 95 C, no better. |
| 5 V native (L=4) as the vctrl follower | Its drain-induced shift fell from 31 mV/V to 0.3 mV/V, but its threshold moved the control knee above 0.8 V. The 3.3 V native at its longest L (0.9 um) is kept. |

The remaining way is to give the ring more margin below vreg, so that its frequency follows its starve current and not vreg, or a regulator with more loop gain at 10 to 50 MHz. Neither was tried.
