# Signal detect thresholds spread by mismatch

Without mismatch the detector asserts loss at 7, 6 and 8 mVppd launched and releases at 15, 19 and 16 mVppd at tt, ss and ff (sigdet bench, schematic, 1 mV steps of 16 bits). Over the mismatch samples at tt the thresholds move together by up to 4 mVppd either way, so some samples assert below the 4 mVppd row or release above the 20 mVppd row. The results of the samples that were run are in the table below.

The offset comes from three places of about the same size. The rectifier pair against the reference device (4 um by 1 um each) moves the zero-signal difference of rs and rr by up to 5 mV. The short poly segments of the threshold string move vgp - vg between 53 and 59 mV against 56.4 mV. The comparator's own offset reached -5 mV in sample 1, whose rectifier had none. Near the thresholds the filtered rectifier gains only 1.5 to 2.5 mV for each mVppd launched, because the amplifier's output is still small there (150 to 330 mVppd) and the max follower works in its square-law region, so 5 mV of offset costs 2 to 3 mVppd of threshold.

The rows need the offset referred to the rectifier's output held under about 2 mV sigma. You can get there with a larger comparator pair, longer and wider string segments, and larger rectifier devices behind a smaller coupling capacitor, or with an offset-free comparison such as one rectifier chopped between the signal and the reference taps. None of these was tried.

| Sample at tt | Assert (mVppd) | Release (mVppd) | Hysteresis bound (mVppd) |
|---|---|---|---|
| none | 7 | 15 | 6 |
| 1 | 4 | 14 | 8 |
| 2 | 11 | 22 | 9 |
| 3 | 3 | 13 | 8 |
| 4 | 10 | 19 | 7 |
| 5 | 6 | 15 | 7 |
| 6 | 4 | 14 | 8 |
| 7 | 12 | above 22 | none |
| 8 | 6 | 15 | 7 |
| 9 | 10 | 18 | 6 |
| 10 | 6 | 14 | 6 |

Samples 11 to 16 were not run.
