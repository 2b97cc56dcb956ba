# Flow bench time-out in CI

In the CI run of df38bb7 the flow bench had not finished after its 45-minute time-out, so route_violations, setup_slack and hold_slack gave no value and the sign-off failed. The logic grew with the 63-wire code, the 64-bit clean map and the loss watch to about 5,500 cells, and one run of the stock flow now takes about 60 CPU minutes on two cores alone (59.5 minutes for the PLACE_DENSITY 0.50 run on one core), against about 33 before. Under CI's load, with three lanes, the margin bench and the mismatch samples on the same eight cores, it ran past the bound.

The time-out is now 120 minutes, twice the run's time alone. No row's limit changed. The flow's CPU time is the next thing to cut, for example by starting it first in the sign-off's queue.
