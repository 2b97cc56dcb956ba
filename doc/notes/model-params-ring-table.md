# Ring table for the model

The first ring decks of the block measurements carried every lane load on the ring: both delay lines on I, and the Q converter with div4 and the pfd behind it. At the typical corner a single point cost about five times the CPU of the ring with its control path alone, and the table of four bands took more than half of the five CPU minutes that the measurements may spend at a corner.

The table is now timed with the ring, its control path (bias, filter, both pumps disabled) and the Q converter, over 6 periods away from 625 MHz and 32 periods at the two points on either side of the lock point. A deck of the lane's clock paths with the decision code held at 16 then times the ring with every lane load at the lock point, over 32 periods after the first 50 ns, and the whole table is scaled by the ratio of the two. At the typical corner the loads slow the ring by 0.035 %, which would otherwise move the lane's start by about 0.03 UI.

The scale first came from the clock-path deck that steps the decision code, timed from 4 ns. At the fast corner the ring speeds up by about 0.1 % over its first 50 ns while vbn settles (624.2 MHz over the first periods against 625.53 MHz from 50 ns on, at 0.7863 V and code 15), and the stepped code disturbs it further, so that deck put the loaded ring at 625.22 MHz. A coarse point timed over 6 periods also lay 11 mV outside the 32-period point above the lock point and bent the table between the two. The table then reached 625 MHz 5.3 mV above the lane's own lock point, so coarse points inside the span of the two 32-period points, and 10 mV either side of it, are now left out of the table.

With eight bands, timing every band from 0 V to vdd would double the ring's share of the measurements. Every band is now timed at the grid points within 0.35 V of vdd / 2 (0.6 to 1.2 V at the three corners), which the band search at vmid needs. The chosen band is timed over the whole range, band 0 from 0 V up, because the preset charges an empty C1 in band 0, and so is every band that the search would choose with the ring scaled to either end of the temperature range. A point that was not timed is written as `-` in the band's table. The model interpolates each band over its own timed points and stops with an error if the loop drives a band outside its timed span.

The first run on the regulated ring stopped with "vco_freq_b0 does not rise with vctrl". The ring sits on a frequency floor below about 0.4 V (521.67 MHz at 0 V, 521.47 MHz at 0.2 V, 527.45 MHz at 0.4 V at tt), and a point timed over 6 periods does not resolve 0.04 %. A table may now dip by up to 0.1 % from one point to the next, in the block measurements' check and in the model's reader, and the model's cubic gives a point between secants of opposite sign no slope, so the floor stays flat.

At ss the block measurements on the regulated ring do not finish. The points about vmid, timed over 6 periods after 3, put 625 MHz at 0.8018 V, but the ring timed there over 32 periods runs at 621.4 MHz, 0.6 % slower, so the two points about the lock point (0.7768 and 0.8268 V, 618.2 and 623.3 MHz) do not bracket it. The lock point is now extrapolated from those two points when they miss it, with a line in the log and a note in the parameter file. The control delay then came out at -3.2 ns, because the ring's frequency is still moving over the delay deck's window after the 20 mV step on vctrl. Both point to a regulated ring that settles more slowly than the first lane's, and the ring's settling after a change of vctrl must be known before the coarse timing and the delay deck's window are set again.
