# Temperature ramp in the model

The model trains the lane at one end of -40 to 95 C, ramps the temperature to the other end, and reports the lowest and highest vctrl that the loop reaches. It does this twice, trained cold and trained hot, each in its own run of the model binary (`+track=cold` and `+track=hot`). The model bench prints each run's band, code and vctrl range, and the lowest and highest vctrl over both runs as track_vctrl_min_v and track_vctrl_max_v.

The block measurements time the ring at the lock point's vctrl in the chosen band at the corner's own temperature, at -40 C and at 95 C, each over 32 periods in one deck (`option temp=` before each run). Two ratios go into the parameter file:

| Parameter | Meaning |
|---|---|
| temp | The corner's temperature (C) |
| vco_temp_cold | Ring frequency at -40 C over its frequency at the corner's temperature |
| vco_temp_hot | Ring frequency at 95 C over its frequency at the corner's temperature |

At a corner that sits at one end of the range, that end's ratio is 1 and the ring is not timed there again. The model scales every band's table by the ratio, taken linearly between the three temperatures. A run trains with the table already scaled for its end, so the band search and the lock happen at that temperature. The ramp is linear over 1 ms of model time and is followed by 20 us at the far end. You can set another ramp time with `+track_ramp_us=N`. The ramp must be slow against the loop's integrating path, not only against its bandwidth (near 3 MHz). C1 must follow the ring's whole move, and the detector gives at most about 1 uA of net pump current before it slips. Over 100 us, the first lane's ring at ss (13 % from -40 to 95 C, Kvco 109 MHz/V) needs 1.7 uA into C1, and the model lost lock halfway through the ramp. Over 1 ms it needs 0.17 uA. At tt, where the loop holds lock at both ends, ramps of 0.3, 1 and 3 ms give the same lowest and highest vctrl within 1 mV. A real die changes temperature far more slowly still. The logic stays in its locked state, with its band and code, for the whole ramp.

The figure is vctrl as the filter holds it once per UI, so it includes the pump's ripple across R. That is the voltage that the pumps' headroom sees.

Because a part trained at an end of the range can choose a different band, the block measurements also time the bands chosen with each end's ratio over the whole control range. The other bands are timed only about vmid.

## Results

The first three rows are the first lane's ring. The last row is the ring on its regulated rail (ring branch at 9e661ad, merged), which has no temperature compensation yet, at tt only. Trained cold, it keeps band 2 and loses lock on the way to 95 C (668.9 MHz at the end, vctrl at 0.31 V).

| Corner | vco_temp_cold | vco_temp_hot | Trained cold: band, vctrl trained, lowest (V) | Trained hot: band, vctrl trained, highest (V) | track_vctrl_min_v / max_v (V) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.9296 | 1.0514 | 1, 1.019, 0.498 | 0, 0.976, 1.561 | 0.498 / 1.561 |
| ss_95C_1v71 | 0.8843 | 1 | 7, 1.173, 0.355 | 2, 0.734, 1.523 | 0.355 / 1.523 |
| ff_n40C_1v89 | 1 | 1.1235 | 0, 0.788, 0.333 | 0, 0.345, 0.790 | 0.333 / 0.790 |
| tt_27C_1v80, regulated ring | 0.9023 | 1.0573 | 2, 0.788, 0.212 | 0, 0.788, 1.322 | 0.212 / 1.322 |

Trained hot, the lane cools until vctrl passes vdd - 0.35 V, where the pumps run out of headroom. At tt the loop still holds 625 MHz at -40 C with vctrl at 1.559 V. At ss the ring ends at 601.4 MHz, so the lane has lost lock. Trained cold at ss, the band search finds no band above 625 MHz and keeps the top band, and at 95 C vctrl ends at 0.360 V, at the sinking pump's edge. At ff the ring runs 12 % faster at 95 C, band 0 is the lowest band in either case, and at 95 C vctrl sits near 0.345 V with 0.333 V at its lowest. These are the cases that the 9 % bands and the ring's compensation to within 3 % are meant to remove.

The ss figures need the logic's three band bits. With the sequencer's two band bits, the cold run keeps band 3, which is timed only about vmid, and the model stops when the ramp takes it below 0.6 V.

## What the model leaves out

- Every other block's temperature dependence: the pumps, the detector's zero, the delay lines, the amplifier and the latch stay at the corner's values.
- The change of the ring's ratio with vctrl and with band. The ratio is taken at the lock point in the chosen band and applied to every point of every table.
- A retraining or a loss-of-lock flag from the logic during the ramp.
