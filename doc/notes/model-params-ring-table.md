# Ring table for the model

The first ring decks of the block measurements carried every lane load on the ring: both delay lines on I, and the Q converter with div4 and the pfd behind it. At the typical corner a single point cost about five times the CPU of the ring with its control path alone, and the table of four bands took more than half of the five CPU minutes that the measurements may spend at a corner.

The table is now timed with the ring, its control path (bias, filter, both pumps disabled) and the Q converter, over 6 periods away from 625 MHz and 32 periods at the two points on either side of the lock point. The clock-path deck then times the ring with every lane load at the lock point over about 50 periods, and the whole table is scaled by the ratio of the two. At the typical corner the loads slow the ring by 0.035 %, which would otherwise move the lane's start by about 0.03 UI.
