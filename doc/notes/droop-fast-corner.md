# Droop bench at the fast corner on the merged lane

In the CI run of df38bb7 the droop bench read 75.95 % at 1.25 GBd and 42.06 % at 1.0625 GBd at ff_n40C_1v89, with 0 errors in both runs, against the offset_droop row's 2 %. At tt and ss the same run read 0.17 and 0.09 % at 1.25 GBd and 0.37 and 0.25 % at 1.0625 GBd. Before the merge, the bench on its own branch (31-wire delay line, sense phase 582.5 ps) read 0.350 % and 0.567 % at ff.

A droop of three quarters of the level with every bit decided right cannot be the loop's: the latch would fail long before that. The bench's level reading is the likely cause, since the merge moved the bench clock's phase to 775 ps for the 63-wire line and the fast corner's eye sits earliest. The row stands in the pending list until the bench's sampling instants at ff are checked against the eye and the run repeated.

The droop is read as the fall from the run's highest sampled level to its last (python/hilock/droop.py, run_droop), at one instant a bit taken from the bench clock. A last level near zero with no bit decided wrong means that instant sits near the data crossing after the run at ff, so the instants, not the amplifier, are the likely fault. The fix to try is to place the instants at the eye centre found from the latch input's own crossings.
