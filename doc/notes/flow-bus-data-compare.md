# Bus data on the write enables

The first flow run of the 64-code logic was stopped in global routing with a setup slack of -1.16 ns at the slow corner (-0.98 ns after clock tree synthesis). The worst path ran from bus_wdata through the range checks of DISCARD, WATCH_OFFSET and CENTRE, which had been folded into the register block's common write enable, and on to the enable of every register (endpoint watch_offset[10], then timeout_lock[13]). The bus data arrives half a word clock before the rising edge, so a 16-bit compare and a 6-bit window compare did not fit in front of the write decode.

The range checks now gate only their own registers and the bus error. A CENTRE write is held for one word and checked against the window then, so the magnitude compare runs from registers. The same run showed a reg-to-reg path of -0.21 ns from the checker's synced flag through the longest-run compare into the fine search's target. The best run's last code is now kept in its own register instead of being computed from its first code and length, the fine search is aimed one word after the coarse scan ends (STATE_EDGES), and the centre in codes is computed in the first word of STATE_CENTRE.

The second run, with those changes, reached global routing at -0.57 ns (-0.29 ns after clock tree synthesis) on a new worst path from TIMEOUT_BAND through the 16-bit ripple compare with the phase timer into the sequencer's state, which had grown with the locked state's watch. It was stopped there as well. The three time-out compares (reference edges, band and lock) are now registered one word ahead of the state. Each measuring state is entered from a state that holds both counters at zero, so a compare taken a word earlier never reads a stale time-out.

The third run closed timing at both corners (setup 0.0733 ns at the slow corner and 1.665 ns at the fast one, hold 0.166 ns at the fast corner and 0.358 ns at the slow one) with the router's own report clean, but the final DRC check of 6_final found one violation, a 0.11 by 0.04 um "NS Metal" sliver on li1 of one signal net. The block has grown from 3,512 to 5,566 cells with the 63 code wires and the 64-bit clean map. It took 36.6 minutes and 61 CPU minutes with two cores.

A fourth run with CORE_UTILIZATION lowered from 35 to 30, to give the router more room, met timing as well (setup 0.1458 ns slow, hold 0.1058 ns fast) but left three such li1 slivers at the final check, so the utilisation was set back to 35. The router reports none of them, and only the check on the final database finds them. The route_violations row stays pending with the third run's single violation.
