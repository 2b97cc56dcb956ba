# Signal detect bench cost

The sigdet bench ran 36 steps of 16 bits (576 bits) with the data path's 50 ps step limit, and took 5.75 CPU minutes at tt on a machine shared with other runs (344 CPU s in ngspice, 13,934 time points, 55,283 Newton iterations). Its CPU time follows the Newton iteration count at about 5 to 6 ms an iteration. CI ran it 19 times at 5.4 to 8.9 CPU minutes a run, which CI cannot afford.

## What the detector needs

The detector's response was measured before the sweep was shortened (tt, schematic):

| Quantity | Measured |
|---|---|
| Delay from the source to the amplifier's output | 1.08 ns (1.35 bits) |
| Fall of the filtered rectifier after a falling step | about 1.5 mV/ns |
| Slew of the comparator's o2 near its trip | 60 to 80 mV/ns, about 13 ns from rest to the Schmitt trip |
| Time from a step to the sig_det edge near a threshold | up to 17 bits |

The comparator integrates its overdrive over more than one step, so the time each swing is held is part of what the figures mean. Steps of 13 bits read 1 bit after their end (25 steps, with the steps at 30 mVppd cut to one) gave each swing the same 10.1 ns at the amplifier's output before the reading, but they moved a figure by one step in each of the six runs with a figure from before, always outward (tt release 16, ss assert 5, ff assert 8 and release 15, one figure in each of samples 1 to 3). Steps of 14 bits read at their end also give 10.1 ns, and hold each swing 11.2 ns against the earlier 12.8 ns. They were adopted. They give exactly the earlier figures at tt, ss and in sample 1, and move one figure by one step in samples 2 and 3 and both thresholds by one step at ff.

## Changes

| Change | Effect |
|---|---|
| The rising sweep comes first, from the operating point, where sig_det is low, and the falling sweep follows from its top | The four start-up steps at 30 mVppd are no longer needed |
| Rising sweep 11 to 21 mVppd, falling sweep 13 to 4 mVppd | Each starts two or more steps clear of every threshold met so far and ends one step past its row's limit. A threshold outside a sweep fails the bench and names the step it lies beyond |
| Steps of 14 bits, read at their end | 21 steps and 8 bits after the last reading, 302 bits in all |
| Step limit 100 ps (was 50 ps), trtol 14 (ngspice's default is 7) | At tt half of the time points sat at the 50 ps limit. No step's rectifier reading moved by more than 0.15 mV |
| Step limit 50 ps at the fast process | At ff_n40C_1v89 a 100 ps limit took 87,617 Newton iterations against 55,554 at 50 ps (13-bit sweep), because the faster edges fail to converge in long steps |

Two other changes were tried and not adopted. A 200 ps limit took 75,280 Newton iterations at tt against 49,854 at 100 ps. A data source built of tanh edges, which sets no breakpoints, cut the time points from 7,786 to 6,697, but its 290-term expression cost more than it saved (179.5 against 174.7 CPU s).

## Undecided samples

Samples 2, 9 and 11 at tt exited with sig_det at 0.667 V at the reading. In sample 2, that instant lies in the middle of a rising edge that takes 3.06 ns from 10 to 90 % and ends at 387 ns. It is not a resting level. The output stage alone, with o2 ramped at 18 mV/ns, has 0.59 V of hysteresis (trips at 0.58 V and 1.17 V on o2) and no stable level between the rails, but its edges still take 1.3 ns (falling) and 2.4 ns (rising), because o2 crosses the trip slowly. The bench followed an edge in progress for one bit only (0.8 ns). It now follows it for 6.4 ns, about twice the slowest edge seen, and runs on past the last reading for that long with the floor swing held. Read with the longer window, the earlier waveform of sample 2 gives 9 / 16 / 5 mVppd. Samples 9 and 11 were not run again.

## Figures and CPU time

The runs are on the schematic with the decision pair extracted, on a machine shared with the other benches (load average about 8 on 8 cores). The figures before are from the CI run of df38bb7 for ss and ff and from branch runs of the earlier bench for tt and the samples.

| Run | Before (assert / release / hysteresis bound, mVppd) | After | CPU minutes before | After | Newton iterations before | After |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 7 / 15 / 6 | 7 / 15 / 6 | 5.75 | 1.95 | 55,283 | 20,248 |
| ss_95C_1v71 | 6 / 19 / 11 | 6 / 19 / 11 | 5.4 to 8.9 in CI | 1.64 | | 18,883 |
| ff_n40C_1v89 | 9 / 14 / 3 | 8 / 15 / 5 | 8.9 in CI | 4.17 | | 51,178 |
| sample 1 | 11 / 21 / 8 | 11 / 21 / 8 | 4.79 | 2.39 | 58,730 | 24,037 |
| sample 2 | 9 / 16 / 5 (read again) | 8 / 16 / 6 | 5.61 | 2.58 | 58,651 | 25,815 |
| sample 3 | 5 / 14 / 7 | 5 / 15 / 8 | 5.63 | 2.32 | 55,558 | 21,144 |
| sample 4 | not run | 9 / 17 / 6 | | 2.37 | | 21,733 |

Over tt and samples 1 to 3 the Newton iterations fell 2.50 times and the CPU time 2.36 times, since the machine's load changed between the runs. The bench's time bound in the sign-off configuration is 13 minutes, three times the slowest run (ff).
