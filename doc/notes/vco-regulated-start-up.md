# Ring start-up from the common-mode latched state

This note records the regulated ring that was tried and not adopted (design note "Regulated ring not adopted"). Its figures come from that ring's schematic, which the lane does not use. The lane's ring is described in the notes on its eight bands and its start-up detector.

The ring's four pseudo-differential stages invert the common mode four times, so a state with p = n at every stage (stages 0 and 2 high, 1 and 3 low, or the reverse) is a DC solution. On the first lane the half-strength latches could not leave it, and the benches needed an .ic kick to start the ring.

## Detector on stage 0

Two series stacks on s0n break the symmetry. An NMOS pair (MU1, MU2) pulls s0n down while both sides of stage 0 are high, and an lvt PMOS pair (MU3, MU4) pulls it up while both are low. Either common-mode state therefore drives stage 0 apart, the latch regenerates and the differential mode takes over. Note that the stacks act on s0n alone on purpose, because a symmetric circuit holds p = n forever in a noiseless transient.

The stacks' gates see s0p and s0n through 100 kohm and 50 fF (RU1, CU1 and RU2, CU2), a 5 ns filter. While the ring runs, both gates sit near the middle of vreg and the stacks stay nearly off. In the latched state the filter only delays the detector by a few nanoseconds.

## Measured

Schematic of the cell, lumped loads on the I and Q outputs, no .ic beyond the stated start state.

| Corner | Band, vctrl | Start state | Third crossing of ip - in | Swing at 110 to 150 ns |
|---|---|---|---|---|
| ss_95C_1v71 | 3, 0.9 V | stages 0 and 2 high | 3.3 ns | 739 mVppd |
| ss_95C_1v71 | 3, 0.9 V | stages 0 and 2 low | 3.9 ns | 739 mVppd |
| tt_27C_1v80 | 0, 0.99 V | stages 0 and 2 high | 3.4 ns | 758 mVppd |
| ff_n40C_1v89 | 0, 0.53 V | stages 0 and 2 low | 4.0 ns | 766 mVppd |

After vdd, vbg, the bias reference, the band inputs and vctrl ramp together from 0 V in 1 us, with no initial condition, the ring already runs before the ramp ends.

| Corner | Band, vctrl | Third crossing of ip - in | Swing at 1.10 to 1.15 us |
|---|---|---|---|
| ss_95C_1v71 | 3, 0.9 V | 188 ns into the ramp | 743 mVppd |
| ff_n40C_1v89 | 0, 0.53 V | 181 ns into the ramp | 754 mVppd |

The cost in normal operation, band 0 at vctrl 0.98 V at tt_27C_1v80:

| Ring | Frequency | Duty cycle of ip - in | I to Q |
|---|---|---|---|
| without detector | 683.2 MHz | 50.07 % | 87.9 deg |
| detector with filter | 666.0 MHz | 49.80 % | 88.8 deg |
| detector without filter | 595.6 MHz | not measured | 82.2 deg |

The filtered detector still takes 2.5 % of frequency, which the band plan absorbs, and moves the duty cycle by 0.3 % and I to Q by 0.9 deg.

## Attempts

| Change | Result |
|---|---|
| Stacks of 0.42 by 1 um, gates on s0p and s0n | Started from stage 0 high at tt (4.6 ns), stayed latched from stage 0 low at tt and from both states at ss_95C_1v71 |
| NMOS 1 by 0.5 um, PMOS lvt 2 by 0.35 um, gates on s0p and s0n | Started from both states at ss_95C_1v71 and ss_n40C_1v71 within 4.1 ns, but both stacks conduct at every crossing and the ring lost 13 % of frequency and 6 deg of I to Q |
| Filtered gates with a standard PMOS stack | Stayed latched from stage 0 low at ss_95C_1v71 |
