# Decision latches lost their hold when hot with low poly resistance

At ff, 95 C, 1.71 V with low R and C, and again at ss, 95 C, 1.71 V with low R and C, the dec bench found no error-free clock phase. Every phase gave 128 errors in 254 bits, and a single run at the window centre showed why. FF1's master followed the data during its hold phase, and so did every latch behind it. The clock pair still steered 89 % of the tail into the hold pair (336 uA against 40 uA left in the data pair), so the clock was not at fault. The 6 um hold pair had a loop gain below one there, because hot devices have less gm and the low poly corner cuts the 1 kohm loads, so the held state was only the data pair's residual current amplified. The locked corners miss this case, because the hot one has high poly resistance and the one with low poly resistance is cold.

The hold pairs of all eight latches are now 14 um wide. In a single run at the window centre, 12 um was the narrowest that held at both failing corners (10 um did not). With 14 um the dec bench gives an error-free window of 0.98 UI (0.8 Vppd) and 736 ps (0.1 Vppd) at both corners, with the converters as the outputs' load. In single runs at the window centre and 300 ps early, the locked corners still decide without error at both data swings.

The bench itself passed the failing corners at first. With no error-free phase it left its figures at their start values (errors -1, a window of 1.25e9 UI), which met every row. It now reports the fewest errors of the sweep and a window of zero when no phase is error-free.
