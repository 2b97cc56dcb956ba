# AC-coupled source started on a bit

The first lane runs decoded about a third of the bits wrong, although the loop held its phase. The far-end source began at the level of its first bit, so the operating point charged the 10 nF coupling capacitors to that level. With a 1 us time constant the offset stayed for the whole run, and a one read as about 0 mV at the pads.

The source now idles at its common mode until the first edge (`idle=True` in `source.leg_points`), so the operating point is balanced. PRBS7's DC content is 1/127 of the swing, which the coupling passes without visible wander.
