# Lane settling

The lane bench starts C1 at the vctrl that the training found on the model, so the ring starts within about 0.05 % of 625 MHz (-0.042 % at the typical corner and -0.049 % at the slow corner on the clock-path deck). The loop must still pull the sampling point from its start phase to the lock point, and the bench compares bits only after SETTLE_BITS of pull-in. The lane counts as settled when the sampling point drifts by less than 0.02 UI between the first and the last 64 compared bits (drift_ui) and the sampling margin still agrees with the model's within 20 %. Note that the jitter budget charges the lane's drift where it exceeds the model's ripple, so a shorter pull-in must not raise drift_ui either.

## Pull-in

The start phase is set by the bench's fixed launch and the kick that starts the ring, so it changes only when the circuits change. The clock-path deck measures it before the lane runs (the data crossings after sampling, printed on the clock_start line). The proportional path pulls the phase in about as a first-order loop with the jitter transfer's bandwidth, so an error decays with a time constant of 1 / (2 pi f3dB). The model gives 2.82 MHz at the typical corner, which is 56 ns or 71 UI. A start half a UI off then needs about 3.2 time constants, near 230 bits, to come within 0.02 UI.

The bench now prints where the sampling point sits over the whole run (`sampling point at bit N` every 32 bits, and sampling_track.csv with a block of 32 bits every 8 bits). Because the circuit does not know where the compared bits begin, one long run gives the errors, margins and drift of every shorter settling. The figures below are from the window of 264 bits that begins at each settling length.

## Runs

| Run | Start phase (data crossings after sampling) | Settled phase | Time constant |
|---|---|---|---|
| tt_27C_1v80, bench's launch (2.0 ns) | 0.486 UI at bit 16 | 0.470 UI | none seen |
| tt_27C_1v80, launch moved by 0.45 UI (2.36 ns) | 0.909 UI at bit 16 | 0.460 UI | 70 bits |
| ss_95C_1v71, bench's launch, before the supply step | 0.335 UI at bit 16 | about 0.45 UI | about 120 bits |
| ff_n40C_1v89, bench's launch | 0.640 UI at bit 16 | 0.53 UI, then moving slowly to 0.505 UI at bit 560 | about 70 bits, then a slow tail |

At the typical corner with the launch moved by 0.45 UI (KLU, schematic with the extracted decision pair, `benches/lane.py --band 1 --vctrl 0.701427 --code 16 --settle-bits 240 --launch-delay 2.36e-9`):

| Settling (bits) | Errors | Early / late (UI) | Margin against model (0.452 UI) | Drift (UI) |
|---|---|---|---|---|
| 64 | 0 in 264 | 0.290 / 0.434 | 55.8 % | +0.157 |
| 96 | 0 in 264 | 0.374 / 0.434 | 20.7 % | +0.099 |
| 128 | 0 in 264 | 0.425 / 0.434 | 6.2 % | +0.067 |
| 160 | 0 in 264 | 0.468 / 0.434 | 4.1 % | +0.034 |
| 192 | 0 in 264 | 0.484 / 0.433 | 4.3 % | +0.018 |
| 208 | 0 in 264 | 0.498 / 0.433 | 4.3 % | +0.012 |
| 224 | 0 in 264 | 0.503 / 0.433 | 4.3 % | +0.009 |
| 240 | 0 in 264 | 0.507 / 0.433 | 4.3 % | +0.006 |

With the bench's own launch at the typical corner the lane started within 0.02 UI of its lock point, and every settling from 16 to 300 bits gave 0 errors in 264, margins of 0.495 to 0.499 early and 0.444 late, 1.7 % against the model and a drift under 0.009 UI (the KLU run of the design note on KLU in CI).

At the fast corner with the bench's launch (KLU, started from the training's figures of the CI run of 18cec37, band 0, vctrl 0.7832 V, code 15, so the margin is compared with that run's model margin of 0.459 UI, `benches/lane.py --settle-bits 300 --band 0 --vctrl 0.7832 --code 15`):

| Settling (bits) | Errors | Early / late (UI) | Margin against model | Drift (UI) |
|---|---|---|---|---|
| 64 | 0 in 264 | 0.409 / 0.498 | 12.1 % | +0.029 |
| 128 | 0 in 264 | 0.437 / 0.498 | 5.2 % | +0.015 |
| 192 | 0 in 264 | 0.444 / 0.492 | 3.3 % | +0.011 |
| 240 | 0 in 264 | 0.450 / 0.491 | 2.0 % | +0.010 |
| 300 | 0 in 264 | 0.450 / 0.488 | 2.0 % | +0.017 |

The fast corner's drift is mostly a slow move late in the run, while C1 takes up the ring's small start error, so it grows with a longer settling (0.0173 UI at 300 bits, as in CI). The slow corner's run carried the supply step after bit 264, so its compared windows could not be scanned. Its sampling point moved by 0.094 UI from bit 16 to bit 240 and by only 0.006 UI over the last 32 of them, which puts its drift at 240 bits near 0.011 UI by extrapolation of that decay.

## Choice

The bench now settles for 240 bits (SETTLE_BITS in benches/lane.py) and compares 264, which cuts the lane deck from 588 to 528 bits. A start 0.45 UI off the lock point then leaves 0.006 UI of drift at the typical corner, the fast corner's drift falls from 0.017 to 0.010 UI, and the margins agree with the model within 4.3 %. Settling for 192 bits would still meet 0.02 UI at both scanned corners, but it leaves no margin for a bad start at the slow corner, whose tail is the slowest seen (about 120 bits). If a change of circuits moves the start phase far from the lock point and drift_ui comes near 0.02 UI, lengthen the settling with `--settle-bits` to find the new length, because one long run shows every shorter one in sampling_track.csv.
