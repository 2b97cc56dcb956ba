# Signal detect thresholds spread by mismatch

Without mismatch the detector asserts loss at 7, 6 and 8 mVppd launched and releases at 15, 19 and 16 mVppd at tt, ss and ff (sigdet bench, schematic, 1 mV steps of 16 bits). Over the mismatch samples at tt the thresholds move together by up to 4 mVppd either way, so some samples assert below the 4 mVppd row or release above the 20 mVppd row. The results of the samples that were run are in the table below. These figures, the table below and the first two attempts are for the cell before the third attempt.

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

## Third attempt: a larger comparator pair and re-centred taps

The kit's mismatch model varies a MOS device's threshold voltage alone, by a constant over the square root of its gate area. The constant is 3.4 mV um for nfet_01v8, 5.9 mV um for pfet_01v8 and 10.9 mV um for pfet_01v8_lvt. The comparator's low-Vt pair of 8 um by 1 um therefore carried 3.9 mV sigma a device, or 5.4 mV between the two, against 2.2 mV between the rectifier pair and its replica. The pair was the largest single source, and it was changed first.

The adopted cell differs from the one above in these devices:

| Device | Before | After | Reason |
|---|---|---|---|
| M11, M12 | 8 um by 1 um | 32 um by 2 um | Eight times the area, 1.9 mV sigma between the two |
| R3, R8 | 10 um long | 2 um long | The pair's gate (about 250 fF) now sets most of the filter, which stays near 3.5 ns |
| M3, M6 | 0.5 um by 2.5 um | 1 um by 5 um | Four times the area at the same W/L, so the two rectifier tails match twice as well at the same 3 uA |
| R6 | 0.69 um by 9 um | 1.41 um by 21.0 um | Raises the lower tap from 49.9 to about 53.6 mV above vg, which moves the assert threshold up by 2 mVppd |
| R5 | 1.41 um by 1.5 um | 5.73 um by 0.5 um | Cuts the hysteresis segment from 6.5 to about 1 mV, so the upper tap falls from 56.4 to 54.6 mV above vg |

The regular-Vt PMOS matches twice as well at the same area, but at the comparator's operating point it needs about 1.2 V from gate to source, which leaves the tail only 0.2 V at ff_n40C_1v89, so it was not used. Larger rectifier devices were not used either, because M1, M2, M4 and M5 at 8 um by 1 um raised the cell's load on each of dp and dn from 22.7 to 35.9 fF in an AC run of the cell on the bias block at 625 MHz (20.5 fF in the bench's own load deck). The input load is unchanged at 20.5 fF, and the cell draws 41.9 uA at tt against 39.9 uA before.

Each step was run on the sigdet bench without mismatch, on copies of the schematic:

| Cell | tt, assert / release (mVppd) | ss and ff | Current at tt (uA) | Result |
|---|---|---|---|---|
| As built | 7 / 15 | 6 / 19 and 8 / 15 | 39.9 | |
| Pair of two 32 um by 1 um devices in parallel, R3 and R8 1.2 um | 5 / 16 | not run | 46.8 | Sample 1 did not release within 21 mVppd, because the wider drains slow the comparator |
| Pair 32 um by 2 um, tail and second stage doubled (24 and 12 uA), R3 and R8 1.2 um | 6 / 19 | not run | 71.8 | Not adopted |
| Pair 32 um by 2 um, R3 and R8 2 um | 6 / 16 | not run | 39.7 | Run over 16 samples |
| The same with R6 1.41 um by 21.4 um and R5 5.73 um by 3 um (2.5 mV) | 8 / 16 | not run | 39.4 | |
| The same with the larger tails | 8 / 16 | 6 / 21 and 9 / 15 | 40.4 | Run over 16 samples, release row missed at ss |
| The same with R5 5.73 um by 0.5 um (1 mV) and R6 1.41 um by 21.0 um (adopted) | 8 / 15 | 6 / 19 and 9 / 15 | 41.9 | Run over 16 samples |

At ss_95C_1v71 the filtered rectifier gains only about 1.2 mV for each mVppd near the release, so every mV of the upper tap costs about 1 mVppd there. The upper tap of the cell with the larger tails sat 0.7 mV above that of the cell as built and its comparator needs more overdrive, which moved the release from 19 to 21 mVppd. The adopted taps put it back at 19.

Over the 16 samples at tt (`signoff sim signoff/hilock.toml sigdet --corner tt_27C_1v80 --samples 16 -j 2`, 1.3 to 2.8 CPU minutes a run on a shared machine, without mismatch first), the three cells that were run gave:

| Sample at tt | Larger pair, assert / release (mVppd) | Larger tails, assert / release (mVppd) | Adopted, assert / release (mVppd) | Adopted, hysteresis bound (mVppd) |
|---|---|---|---|---|
| none | 6 / 16 | 8 / 16 | 8 / 15 | 5 |
| 1 | 9 / 19 | 10 / 19 | 10 / 19 | 7 |
| 2 | 7 / 16 | 8 / 16 | 8 / 15 | 5 |
| 3 | 5 / 15 | 7 / 15 | 7 / 15 | 6 |
| 4 | 8 / 17 | 9 / 17 | 8 / 16 | 6 |
| 5 | 7 / 16 | 8 / 16 | 8 / 16 | 6 |
| 6 | 7 / 16 | 8 / 17 | 8 / 16 | 6 |
| 7 | 6 / 16 | 7 / 16 | 7 / 15 | 6 |
| 8 | 8 / 18 | 9 / 19 | 9 / 17 | 6 |
| 9 | below 4 / no figure | below 4 / no figure | below 4 / no figure | no figure |
| 10 | 5 / 15 | 7 / 15 | 6 / 15 | 7 |
| 11 | 5 / 15 | 7 / 15 | 6 / 15 | 7 |
| 12 | 4 / 15 | 6 / 15 | 6 / 15 | 7 |
| 13 | 7 / 16 | 8 / 16 | 8 / 16 | 6 |
| 14 | 9 / 20 | 9 / 19 | 9 / 19 | 8 |
| 15 | 5 / 15 | 7 / 15 | 6 / 15 | 7 |
| 16 | 5 / 15 | 7 / 15 | 7 / 15 | 6 |

Against the cell as built, the release figure now spreads over 15 to 19 mVppd instead of 14 to 21, and samples 11, 12 and 16, which asserted below 4 mVppd before, now assert at 6 or 7 mVppd. Fifteen samples meet all three rows, with assert 6 to 10, release 15 to 19 and a hysteresis bound of 5 to 8 mVppd. Sample 9 still asserts below 4 mVppd, and it rises at 13 mVppd on the rising sweep, so the three mismatch rows stay missed after three attempts. The runs of the adopted cell that printed their CPU time (all but sample 9) took 30.3 CPU minutes.

In sample 9 two offsets of the same sign add up. At 11 mVppd on the rising sweep the rectifier minus its reference reads -3.8 mV against -8.5 mV without mismatch, so the rectifier, its tails and the string put it 4.8 mV high. The comparator then rises between -0.5 and +1.6 mV (12 and 13 mVppd), where the cell without mismatch needs +3.5 to +6.5 mV, and it is still high at -6.6 mV (4 mVppd), where the cell without mismatch falls between -3.0 and -4.7 mV. The comparator thus trips about 4 mV early. Its larger pair leaves 1.9 mV sigma, and the mirror (M13, M14) and the second-stage input (M15) add more. Each of these is 2 um by 2 um with 1.7 mV sigma, and the mirror's gm is about two thirds of the pair's.

The comparator's delay also takes window. Without mismatch it needs 3 to 6.5 mV of overdrive to flip within one step, which adds about 2 mVppd to each threshold on the stepped bench. The nominal thresholds lie 7 mVppd apart at tt, so 9 mVppd of the 16 mVppd window is left for the spread. A faster first stage, or a clamp on o1 so that it does not swing from a rail to the trip, would return part of it. A larger mirror and second-stage input would cut the remaining offset, but attempt 2 showed that they slow the comparator unless its current grows with them. Neither was tried in this attempt.
