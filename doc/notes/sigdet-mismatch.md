# Signal detect thresholds spread by mismatch

Without mismatch the detector asserts loss at 7, 6 and 8 mVppd launched and releases at 15, 19 and 16 mVppd at tt, ss and ff (sigdet bench, schematic, 1 mV steps of 16 bits). Over the mismatch samples at tt the thresholds move together by up to 4 mVppd either way, so some samples assert below the 4 mVppd row or release above the 20 mVppd row. The results of the samples that were run are in the table below.

The offset comes from three places of about the same size. The rectifier pair against the reference device (4 um by 1 um each) moves the zero-signal difference of rs and rr by up to 5 mV. The short poly segments of the threshold string move vgp - vg between 53 and 59 mV against 56.4 mV. The comparator's own offset reached -5 mV in sample 1, whose rectifier had none. Near the thresholds the filtered rectifier gains only 1.5 to 2.5 mV for each mVppd launched, because the amplifier's output is still small there (150 to 330 mVppd) and the max follower works in its square-law region, so 5 mV of offset costs 2 to 3 mVppd of threshold.

The rows need the offset referred to the rectifier's output held under about 2 mV sigma. You can get there with a larger comparator pair, longer and wider string segments, and larger rectifier devices behind a smaller coupling capacitor, or with an offset-free comparison such as one rectifier chopped between the signal and the reference taps. Larger devices were tried in the second attempt below.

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

## Second attempt: larger devices

Two sets of larger devices were simulated on edited copies of the schematic netlist, on the sigdet bench with its 14-bit sweep at tt. Neither was adopted, and the cell is unchanged.

The first set took every offset source at once to four times its area with W/L kept: the rectifier devices (M1, M2, M4, M5) to 8 um by 2 um, their tails (M3, M6) to 1 um by 5 um, the comparator pair (M11, M12) to 16 um by 2 um, and its mirror and second-stage input (M13 to M15) to 4 um by 4 um, with the filter resistors (R3, R8) cut to 4 um long to keep the filter's time constant against the pair's larger gate. Without mismatch sig_det no longer rose within the rising sweep to 21 mVppd, and in sample 1 it was already low at the falling sweep's first step (13 mVppd), so the set was not run over the other samples.

The second set enlarged only the comparator's mirror and second-stage input (M13 to M15, 4 um by 4 um). Without mismatch it gives 6 / 17 / 9 mVppd against 7 / 15 / 6 for the cell, because the larger gates on o1 slow the comparator and widen the stepped hysteresis. Over the 16 samples it moved the thresholds apart rather than together:

| Sample at tt | Assert (mVppd) | Release (mVppd) | Hysteresis bound (mVppd) |
|---|---|---|---|
| 1 | 10 | 21 | 9 |
| 2 | 6 | 19 | 11 |
| 3 | below 4 | 16 | none |
| 4 | 8 | 20 | 10 |
| 5 | 6 | 18 | 10 |
| 6 | 5 | 15 | 8 |
| 7 | below 4 | 15 | none |
| 8 | 8 | 19 | 9 |
| 9 | below 4 | below 11 | none |
| 10 | below 4 | 15 | none |
| 11 | below 4 | 14 | none |
| 12 | below 4 | 15 | none |
| 13 | 8 | 20 | 10 |
| 14 | 8 | 19 | 9 |
| 15 | 4 | 15 | 9 |
| 16 | below 4 | 15 | none |

Where the falling sweep gave no figure, the release was read from the bench's log of the rising sweep. Seven samples assert below 4 mVppd and one releases at 21 mVppd, so all three mismatch rows are missed. For comparison, the unchanged cell gives 11 / 21 / 8, 8 / 16 / 6, 5 / 15 / 8 and 9 / 17 / 6 mVppd in samples 1 to 4 on the same bench. The comparator's speed sets part of the stepped hysteresis, so its devices can only grow together with its bias current. The offset-free comparison named above is still the better route, and it was not tried.

## The cell as built over all 16 samples on the shorter sweep

Before the CI run that followed, the unchanged cell was run over all 16 samples at tt on the bench with the 14-bit sweep and the amplifier's other loads (`signoff sim signoff/hilock.toml sigdet --corner tt_27C_1v80 --samples 16`, about 2 CPU minutes a sample).

| Sample at tt | Assert (mVppd) | Release (mVppd) | Hysteresis bound (mVppd) |
|---|---|---|---|
| 1 | 11 | 21 | 8 |
| 2 | 8 | 16 | 6 |
| 3 | 5 | 15 | 8 |
| 4 | 9 | 17 | 6 |
| 5 | 7 | 16 | 7 |
| 6 | 7 | 15 | 6 |
| 7 | 4 | 15 | 9 |
| 8 | 9 | 19 | 8 |
| 9, 11, 12, 16 | below 4 | no figure | no figure |
| 10 | 4 | 14 | 8 |
| 13 | 9 | 19 | 8 |
| 14 | 8 | 19 | 9 |
| 15 | 5 | 15 | 8 |

The falling sweep ends at 4 mVppd, the row's own bound, so a sample that asserts below it stops the bench with no figure. Four samples assert below 4 mVppd and sample 1 releases at 21 mVppd, so the three mismatch rows stay missed after two attempts.
