# Ring start-up from the common-mode latched state

The ring's four pseudo-differential stages invert the common mode four times, so a state with p = n at every stage (stages 0 and 2 high, 1 and 3 low, or the reverse) is a DC solution. On the first lane the half-strength latches could not leave it, and the benches needed an .ic kick to start the ring.

## Detector on stage 0

Two series stacks on s0n break the symmetry. An NMOS pair (MU1, MU2, gates on s0p and s0n) pulls s0n down only while both sides of stage 0 are high, and a PMOS pair (MU3, MU4, lvt) pulls it up only while both are low. Either common-mode state therefore drives stage 0 apart, the latch regenerates and the differential mode takes over. Note that the detector acts on s0n alone on purpose, because a symmetric circuit would hold p = n forever in a noiseless transient.

In normal operation the two sides of stage 0 are complementary, and both stacks conduct only near the crossing. The devices are W=0.42 um and L=1 um, so their current there is a small fraction of the stage's 5.4 um starve current. Their gates add about 1 fF to s0p and s0n alike, and their drains add about 0.5 fF to s0n only, against 3.4 fF of wire and the buffer's gate on each node.

## Measured

The figures are from the cell's schematic with lumped loads on the buffer outputs, no .ic beyond the stated state, and band 1 at vctrl 0.8 V.

| Corner | Start state | Third crossing of ip - in | Twentieth crossing |
|---|---|---|---|
| tt_27C_1v80 | stages 0 and 2 high, 1 and 3 low | 4.6 ns | 31.1 ns |
