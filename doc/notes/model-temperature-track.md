# Temperature ramp in the model

The model trains the lane at one end of -40 to 95 C, ramps the temperature to the other end, and reports the lowest and highest vctrl that the loop reaches. It does this twice, trained cold and trained hot, each in its own run of the model binary (`+track=cold` and `+track=hot`). The model bench prints each run's band, code and vctrl range, and the lowest and highest vctrl over both runs as track_vctrl_min_v and track_vctrl_max_v.

The block measurements time the ring at the lock point's vctrl in the chosen band at the corner's own temperature, at -40 C and at 95 C, each over 32 periods in one deck (`option temp=` before each run). Two ratios go into the parameter file:

| Parameter | Meaning |
|---|---|
| temp | The corner's temperature (C) |
| vco_temp_cold | Ring frequency at -40 C over its frequency at the corner's temperature |
| vco_temp_hot | Ring frequency at 95 C over its frequency at the corner's temperature |

At a corner that sits at one end of the range, that end's ratio is 1 and the ring is not timed there again. The model scales every band's table by the ratio, taken linearly between the three temperatures. A run trains with the table already scaled for its end, so the band search and the lock happen at that temperature. The ramp is linear over 100 us of model time and is followed by 20 us at the far end. The loop's bandwidth is near 3 MHz and the filter's zero near 100 kHz, so the ramp is slow against both. A real die changes temperature far more slowly, which only brings vctrl closer to its settled value. The logic stays in its locked state, with its band and code, for the whole ramp.

The figure is vctrl as the filter holds it once per UI, so it includes the pump's ripple across R. That is the voltage that the pumps' headroom sees.

Because a part trained at an end of the range can choose a different band, the block measurements also time the bands chosen with each end's ratio over the whole control range. The other bands are timed only about vmid.

## Results

The ring is the first lane's ring, with no temperature compensation (ring branch not merged yet).

| Corner | vco_temp_cold | vco_temp_hot | Trained cold: band, vctrl trained, lowest (V) | Trained hot: band, vctrl trained, highest (V) | track_vctrl_min_v / max_v (V) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.9296 | 1.0514 | 1, 1.019, 0.495 | 0, 0.976, 1.509 | 0.495 / 1.509 |

Trained hot at tt, the lane cools until vctrl passes 1.45 V, where the pumps run out of headroom. The ring ends at 611.6 MHz at -40 C, so the lane has lost lock. This is the case that the 9 % bands and the ring's compensation to within 3 % are meant to remove.

## What the model leaves out

- Every other block's temperature dependence: the pumps, the detector's zero, the delay lines, the amplifier and the latch stay at the corner's values.
- The change of the ring's ratio with vctrl and with band. The ratio is taken at the lock point in the chosen band and applied to every point of every table.
- A retraining or a loss-of-lock flag from the logic during the ramp.
