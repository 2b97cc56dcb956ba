# Jitter tolerance over the sinusoid's start phase

The model's jitter tolerance is the largest sinusoidal jitter at 10 MHz, with 0.01 UI rms of random jitter, at which the estimated error rate stays at 1e-12. Each trial starts from the trained lane, lets the loop settle for 6,250 bits and then estimates the error rate over 40 periods of the sinusoid. A bisection of 12 steps between 0 and 1.5 UIpp finds the amplitude.

The sinusoid now starts at one of four phases (0, 90, 180 and 270 degrees), and the bisection runs for each. jtol_uipp is the worst of the four, and the model prints each one as jtol_uipp_phase0 to jtol_uipp_phase270. The sinusoid's amplitude rises linearly over its first 1 us, so a start away from a zero crossing does not throw a phase step at the loop. The settling covers that ramp with 4 us to spare.

The start phase matters because the sinusoid's period (125 bits) and the pattern's (127 bits) are close. Over the 5,000 counted bits the pattern slides only 80 bits against the sinusoid, so the start phase decides which transitions, with their own ISI and their own draws of random jitter, meet the sinusoid's peaks.

## Results

| Corner | Phase 0 | Phase 90 | Phase 180 | Phase 270 | jtol_uipp |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.621 | 0.560 | 0.558 | 0.559 | 0.558 |
| ss_95C_1v71 | 0.496 | 0.524 | 0.518 | 0.495 | 0.495 |
| ff_n40C_1v89 | 0.610 | 0.629 | 0.615 | 0.611 | 0.610 |
| tt_27C_1v80, regulated ring | 0.558 | 0.560 | 0.623 | 0.557 | 0.557 |

The last row is the ring on its regulated rail (ring branch at 9e661ad, merged). Phase 0 is the single start that the model used before (0.621, 0.498 and 0.609 UIpp at tt, ss and ff in the last CI run). The worst phase is 10 % below phase 0 at tt and within 0.2 % of it at ss and ff, and the row (at least 0.2 UIpp) is still met.

## What the model leaves out

The four phases sample the relative phase of the sinusoid and the pattern. A finer sweep of the phase or a longer count can find a slightly lower figure.
