# Start-up detector on the ring

The ring's four stages invert the common mode four times, so the state with p = n at every stage (stages 0 and 2 high, 1 and 3 low, or the reverse) is a DC solution that the first lane's ring never left. The detector of the regulated ring is kept, with its PMOS stack on vdd. An NMOS stack (MU1, MU2) pulls s0n down while s0p and s0n are both high, and an lvt PMOS stack (MU3, MU4) pulls it up while both are low. The gates see s0p and s0n through RU1, CU1 and RU2, CU2 (100 um of res_high_po and 50 fF, about 5 ns). The stacks act on s0n alone, because a symmetric detector pulls both sides alike and holds the latched state.

## Start-up

You can measure start-up as the time to five rising crossings of ip - in through 0.25 V. The vco bench starts the ring from the latched state with stages 0 and 2 high (released 50 ps into the run) and from a 1 us supply ramp from 0 V with no initial condition.

| Corner | Latched, stages 0 and 2 high | Supply ramp, after its end |
|---|---|---|
| tt_27C_1v80 | 7.41 ns | 12.21 ns |
| ss_95C_1v71 | 7.41 ns | 13.01 ns |
| ff_n40C_1v89 | 7.37 ns | 10.07 ns |
| ss_n40C_1v71 | 7.51 ns | 13.26 ns |
| ff_95C_1v71 | 7.30 ns | 9.65 ns |
| ss_95C_1v71_rclow | 7.37 ns | 10.17 ns |
| ff_n40C_1v89_rchigh | 16.84 ns | 13.89 ns |

A separate deck (band 2, vctrl 0.9 V, 50 fF on every output, bias from the bias cell) releases the ring from both latched states. The corners with low or high R and C were not run on it.

| Corner | Stages 0 and 2 high | Stages 0 and 2 low |
|---|---|---|
| tt_27C_1v80 | 7.18 ns | 8.26 ns |
| ss_95C_1v71 | 7.33 ns | 8.29 ns |
| ff_n40C_1v89 | 13.48 ns | 15.54 ns |
| ss_n40C_1v71 | 8.51 ns | 9.63 ns |
| ff_95C_1v71 | 6.45 ns | 7.41 ns |

## Cost in normal operation

Measured with that deck at tt_27C_1v80, against the same ring without RU1, RU2, CU1, CU2 and MU1 to MU4:

| Ring | Frequency | Duty cycle of ip - in | I to Q |
|---|---|---|---|
| without detector | 619.9 MHz | 50.00 % | 90.0 deg |
| with detector | 578.2 MHz | 48.38 % | 88.7 deg |

At ss_95C_1v71 the same deck gave 564.9 MHz against 605.8 MHz, a duty cycle of 49.02 % and I to Q of 89.7 deg. At ff_n40C_1v89 it gave 565.7 MHz against 603.9 MHz, 47.48 % and 87.8 deg.

The detector costs 6.7 % of frequency, more than the 2.5 % it cost on the regulated ring's lower supply. The band plan absorbs it. The stacks' own conduction is not the cause, since an NMOS stack of half the strength (1 by 1 um) gave 577.2 MHz.

## Attempts

| Change | Result |
|---|---|
| Standard PMOS stack (pfet_01v8, 2 by 0.35 um) | Same frequency cost (579.0 MHz), stayed latched from stages 0 and 2 low at ss_95C_1v71 |
| NMOS stack 1 by 1 um, lvt PMOS | Same frequency cost (577.2 MHz at tt_27C_1v80) |
| Filter of 20 um of res_high_po and 250 fF | Started from both states at ss_95C_1v71, but ran 4.4 % fast with I to Q at 99.7 deg at tt_27C_1v80 |

## Planted fault

tests/faults/vco_startup_stack_on_vdd.patch labels the source of MU2 vdd, as on the PMOS stack, so the detector cannot pull s0n down and the latched state with stages 0 and 2 high is held. At tt_27C_1v80 the vco bench then printed no start_ns, because the ring stayed latched, and ring_start was missed.

A symmetric detector (the same stacks on s0p as well) is not a usable fault. It pulls both sides of stage 0 towards the middle, where the small asymmetry of the Q converter's load is enough, and the ring started from the latched state in 37.8 ns at tt_27C_1v80.
