# CI time

CI builds and tests the project (`make test`), then runs three sign-offs: signoff/hilock.toml in the foreground, and signoff/hilock_crossed.toml and signoff/hilock_dec.toml in the background at low priority (`nice -n 10`), so that they take only the cores that the main run leaves idle. The jitter budget and the CPU table follow. signoff runs one bench at a time on each of its 8 workers, in the order of the rows, and each [[fault]] reruns its row at every corner after the rows.

The aim is a whole CI run of at most 40 minutes of wall time and 250 CPU minutes on 8 cores. The clean-clone CI run of 18cec37 took 67 minutes while another CI run and two lane runs shared the machine, about 50 minutes alone, and about 350 CPU minutes.

## CPU time of each bench

Every bench now prints its own CPU time as `cpu_minutes`: the command benches from their own and their children's usage, and the plain decks through benches/ngspice_cpu.py, which a `shell` line at the end of each deck calls. `make cpu-table` lists the figure of every run of the last sign-off runs and the totals, and CI prints it at its end, so the datasheet's CPU table can be taken from the CI log. The vco bench does not print it yet (see below).

The table gives where CI's CPU went in the run of 18cec37. Figures that the benches printed are marked as such. The others are from the design notes or from the wall time of a run alone.

| Part | Runs | CPU minutes | Source |
|---|---|---|---|
| lane bench | 3 corners | 96.7 (31.2, 29.7, 35.8) | printed |
| of which block measurements | 3 | 28.9 | printed |
| model bench | 3 corners | 28.9 | printed |
| filter slip (model bench again) | 3 corners | about 29 | as the model bench |
| vco bench | 3 corners | about 53 | 17.5 alone (design note on the vco bench's time bound) |
| margin bench | ss_95C_1v71 | 24.3 | printed |
| sense bench | 8 samples | 13.3 | printed |
| decision bench | 3 + 3 (drawn pair) + 2 (crossed) | about 30 | design note on the decision bench's run time |
| flow bench | 1 | up to about 35 | 17 to 19 minutes on two cores |
| delay bench and delay slip, other decks | about 40 runs | about 40 | not printed |
| build and tests | | not measured | |

The lane bench and its repeats of the block measurements, the model bench and the filter slip together take about 155 CPU minutes, nearly half of CI.

## Changes made

| Change | CPU saved | Wall time |
|---|---|---|
| KLU in the lane's clock-path and lane decks (design note on KLU in CI) | about 20 minutes over three corners, at 0.7 of Sparse | about 5 minutes off each lane |
| Settling of 240 bits instead of 300 (design note on lane settling) | about 5 | about 1.5 minutes off each lane |
| Background sign-offs at low priority | none | the lanes keep their cores |

Each lane corner then needs about 23 to 27 CPU minutes instead of 30 to 36, and the lane at the fast corner remains the longest single run.

## Proposed for the integrator

| Change | Owner | CPU saved |
|---|---|---|
| Catch the filter slip with a short bench (an own row on the loop filter's resistance in the lpf bench, at one corner) instead of the model bench at three corners | integrator | about 27, and about 11 minutes of wall time at the end of the run |
| Trim the vco bench to the points that its rows and the model's ring table use | vco | about 30 of 53 |
| KLU in the two largest decks of the block measurements (clock and ring_loaded, about two thirds of their CPU), through one solver line in python/hilock/blocks.py, once a run of each solver agrees on the figures | model | about 15 over the nine runs (lane, model and filter slip) |
| Add `shell python3 $ROOT/benches/ngspice_cpu.py` before `.endc` in benches/vco.sp | vco | none, it prints the bench's CPU time |

With all of these, CI comes to about 250 CPU minutes. The wall time is then set by the build and tests, a lane corner of about 25 minutes on a loaded machine, and the jitter budget, which together fit in 40 minutes once the filter slip no longer reruns the model bench at the end. Note that the flow bench's rows are the last of the locked limits, so the flow starts only once signoff's queue has reached it. With shorter lanes the queue reaches it sooner, but you should check its start time in the first CI run after these changes.

## The 63-wire lane and the CI time-out

With the offset loop, the signal detect and the 63-wire lines merged, CI no longer finished inside its 120 minutes. The clean-clone run of df38bb7 took 88 minutes here and about 526 printed CPU minutes, and on the CI machine the main sign-off's rows alone took 88 minutes, after which the margin bench passed its 60-minute bound and the run was stopped at 120. The largest parts of that run were the three lanes (51.4, 48.3 and 59.0 CPU minutes, block measurements included), the margin bench (73.8), the signal detect bench (19 runs of 5.4 to 8.9), the flow (about 60 on two cores, the last of the locked rows), the sense benches (24 runs of about 3) and the crossed and drawn sign-offs (about 70 with the drawn pair's DRC).

| Change | Before | After | Design note |
|---|---|---|---|
| The margin bench predicts the errored band from the first phase's latch input and brackets both edges there | 27 phases, 66.8 CPU min at ss | 8 phases, 19.7 CPU min, the same 745 ps window | margin bench cost |
| The signal detect bench sweeps 11 to 21 mVppd up, then 13 to 4 down, 14 bits a step, with no start-up steps | 37 steps of 16 bits, 5.75 CPU min at tt | 21 steps, 1.95 CPU min at tt, figures within 1 mVppd | sigdet bench cost |
| The flow pads every cell by a site, raises the global router's met1 and met2 adjustments, and reuses the access points in the first routing pass | about 60 CPU min | 34.8 CPU min, 21 minutes on two threads | flow run time |
| The lane times its ring with the pump off beside its own run rather than before it | 64 ns run before the lane, about 4 CPU min | the same CPU, about 4 minutes off each lane's wall time | none |

The lanes are now the floor: a lane corner needs its block measurements (about 19 CPU minutes at ss, two at a time), the model and a 424 ns transient of about 24 CPU minutes, and nothing else in CI takes longer than one lane.
