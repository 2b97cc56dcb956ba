# Sensitivity floor set by the amplifier's offset

The sense bench launches PRBS7 through the channel into the amplifier and the extracted decision pair, with the bench clock fixed at the centre of the 400 mVppd window (582.5 ps) and 8 mismatch samples at the typical corner. At 60 mVppd launched every sample is error-free over 254 bits. The eye at FF1's input stays 519 to 634 mV tall, because the three stages limit. The amplifier is DC-coupled from the termination to the latches and has no offset correction, so its input pair's mismatch shifts the whole eye at the latch input. The eye's centre sits between -90 and +18 mV there.

The swing scan (make sense-scan) bisects the launched swing for the lowest one at which no sample errs. Errors first appeared in sample 4, whose eye centre is the farthest from 0 V. Its eye stayed open, but it drifted below the latches' threshold as the swing fell.

| Launched (mVppd) | Sample 4 errors | Eye height (mV) | Eye centre (mV) | Eye's distance from 0 V (mV) |
|---|---|---|---|---|
| 60 | 0 | 518.7 | -89.9 | 169.5 |
| 46.25 | 0 | 423.1 | -119.7 | 91.9 |
| 39.375 | 0 | 367.4 | -135.1 | 48.6 |
| 35.938 | 0 | 338.2 | -142.4 | 26.6 |
| 34.219 | 1 | 322.7 | -146.3 | 15.0 |
| 32.5 | 6 | 308.1 | -149.5 | 4.5 |
| 5 | 128 | 48.0 | -186.4 | -162.4 |

At 5 mVppd four samples failed while every eye at the latch input was 48 to 76 mV tall. In samples 4 and 8 the whole eye lay below 0 V, and both outputs stayed low (128 errors, the ones of 254 bits). The decision pair's own offset decides the last few millivolts. In sample 4 the pair made one error with the eye 15 mV clear of 0 V and none with 27 mV, so its offset (or the least input it resolves in time) lies between those there.

The row holds at 60 mVppd, so nothing was changed. Over these 8 samples the lowest swing with no error in any sample is 35.9 mVppd (bisected between 5 and 60 mVppd in 5 steps, 254 bits a sample). It can be lowered only by reducing the amplifier's offset at the latch input. You can do that with offset cancellation around the amplifier (a low-pass feedback from its output to the first stage's input, with its corner well below the 9.8 MHz line spacing of PRBS7 at 1.25 GBd), or with larger first-stage input devices, which cost bandwidth (see the note on the amplifier's gain).

## With the offset loop

The figures above are those of the amplifier without offset correction. It now cancels its offset with a low-pass loop from its output to the first stage, and the residual at the latch input is 15.9 mV sigma. The sense bench at 20 mVppd launched (row sensitivity_floor, 16 samples) is error-free, with every eye at least 86 mV clear of 0 V (design note on the amplifier's offset loop). The swing scan has not been rerun with the loop.
