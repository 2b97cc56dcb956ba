# Flow run time

After the logic grew to about 7,200 cells and 5,500 nets, one run of the stock flow took about 60 CPU minutes (CORE_UTILIZATION 35, PLACE_DENSITY 0.50). Almost all of it went to pin access, which ran three times, to the detailed router's passes over a layout that began with about 3,000 violations, and to a second routing pass after the antenna repair. The flow now keeps a free site beside every cell, holds global routing off met1 and met2, and lets the first detailed routing pass reuse the access points of global routing. The floorplan, the density, the constraints and the logic are unchanged.

With these settings the flow bench (`signoff sim signoff/hilock.toml flow -j 2`, two threads, machine otherwise lightly loaded) took 34.8 CPU minutes and 21.0 minutes of wall time. It routed with no violation from the router, the final DRC or the antenna check, with a setup slack of 0.0679 ns at the slow library corner (1.6415 ns fast) and a hold slack of 0.1621 ns at the fast corner (0.337 ns slow). That is about 40 % less than before, but more than twice the 15 CPU minutes that were aimed at.

## Where the time went

Pin access was measured on its own on the CTS database of the committed configuration (one thread). It took 418 s: about 150 s for the 2,000 pins of the 245 unique instances and about 260 s for 3,712 groups, which are rows of abutting cells whose access patterns are checked together. With CORE_UTILIZATION 55 and PLACE_DENSITY 0.65 it took 511 s, because the cells abut more. With the power grid removed from the database the pin phase ran as fast as before, so the grid is not the cause.

The first detailed routing iteration finished with 1,607 met1 shorts, 478 met1 spacing violations and about 400 met2 violations out of 2,928. Global routing had filled 52 % of met1 and 47 % of met2 but only 9 % of met3 and met4, at the platform's adjustment of 0.2 on every layer. The cells' pins and the access vias take much of the met1 that the global router still counts as free. Each of the first three iterations took 5 to 6 minutes whatever its count, and only the fourth, which works on the markers alone, was short.

## Changes

| Setting | Value | Effect |
|---|---|---|
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | every cell is its own group, so pin access takes about 3 instead of 7 minutes |
| Layer adjustment (flow/fastroute.tcl) | met1 0.6, met2 0.3, met3 to met5 0.2 | global routing moves wires to met3, and the first iteration ends with about 1,700 violations in under 4 minutes |
| DETAILED_ROUTE_ARGS | the stock arguments and `-no_pin_access` | the first pass reuses the stored access points |
| PRE_DETAIL_ROUTE_TCL (flow/detail_route_pre.tcl) | drops `-no_pin_access` after the first pass | a pass after the antenna repair computes pin access for the new diodes |

The floorplan step reads FASTROUTE_TCL and stores the adjustments in the database, so you must rerun the flow from the floorplan to see a change in flow/fastroute.tcl. A pass with `-no_pin_access` after the antenna repair had inserted four diodes stopped on an assertion in the router's pin access table, so only the first pass may skip pin access.

flow/run.sh passes NUM_CORES (2 unless set) to every stage and to the timing sessions, and the bench leaves it at 2. Two threads cost CPU time. With NUM_CORES=1 the same settings (run 9, `flow/run.sh` alone) gave exactly the same routes, violations and slacks in 25.7 minutes of wall time and about 26 CPU minutes (24.5 in the flow's stages), against 21.0 and 34.8 minutes on two threads.

## CPU time by stage

| Stage | Before, CORE_UTILIZATION 35 and PLACE_DENSITY 0.50 (min) | Run 7 (min) |
|---|---|---|
| Synthesis, floorplan, placement, CTS | 3.6 | 4.2 |
| Global routing | 11 | 7.1 (pin access 112 s on two threads, repair 80 s) |
| Detailed routing | 48 | 21.0 (first pass 13.0, antenna pass 4.1 of pin access and 3.0 of routing, for 8 diodes) |
| Final stage and the bench's timing and DRC sessions | about 2 | 2.5 |
| Total | 60 to 64 | 34.8 |

## Runs

Each run started from the RTL with OR_SEED 1. Runs 4 to 6 reused the CTS database of run 2 and changed only global or detailed routing, the layer adjustments of runs 5 and 6 being set before global routing (PRE_GLOBAL_ROUTE_TCL) instead of at the floorplan. Violations are the router's counts after each iteration until it reached zero.

| Run | Change | Pin access, grt / drt (min) | Violations by iteration | Detailed routing (min) | Result |
|---|---|---|---|---|---|
| 0 | CORE_UTILIZATION 30, PLACE_DENSITY 0.45, an earlier run on two threads | 7.6 / 7.5 | 3,106, 1,788, 1,809, 266, 38, 0 | 41 with the antenna pass (7 violations) | three li1 slivers in the final DRC |
| 1 | CORE_UTILIZATION 55, PLACE_DENSITY 0.65, pin access only | 8.5 / - | - | - | stopped, slower pin access |
| 2 | padding 1 and 1, one thread | 3.0 / 3.9 | 2,928, 1,412, 1,354, 35, 0 | 31.4 with the antenna pass (7 violations, 4.2 + 3.1) | setup 0.081 ns, hold 0.135 ns in the flow's own final report |
| 3 | padding 2 and 1, one thread | 3.3 / 3.9 | 3,002 after the first iteration | - | stopped, no better than run 2 |
| 4 | run 2 from CTS, `-no_pin_access` | 3.0 / 0 | 2,928 after the first iteration | - | the same first iteration as run 2, stopped |
| 5 | run 2 from CTS, met1 0.6, met2 0.3 | 3.5 / 0 | 1,687, 394, 317, 8, 0 | 12.7, then 4 antenna violations | the pass after the antenna repair without pin access stopped on an assertion |
| 6 | run 2 from CTS, met1 0.8, met2 0.5 | 4.2 / 0 | 1,558 after the first iteration, in 4.9 minutes | - | stopped, more vias and new met3 to met5 violations, slower than run 5 |
| 7 | the committed settings, flow bench, two threads | 1.9 (wall) / 0, then 4.1 after the antenna repair | 1,784, 486, 406, 26, 0, then 124, 70, 49, 0 | 21.0 | every row met, final DRC clean, 34.8 CPU minutes |
| 8 | run 2 from CTS, met1 0.7, met2 0.3 | 2.9 / 0 | 1,595, 330 after the first two iterations, in 3.3 and 2.7 minutes | - | stopped there, about 1.6 minutes faster than run 5 over those iterations, timing and final DRC not checked |
| 9 | the committed settings, NUM_CORES=1 | 4.8 min of global routing / 0, then 3.5 after the antenna repair | as run 7 | 16.7 (first pass 10.2, antenna pass 3.5 + 2.3) | as run 7, about 26 CPU minutes |

## What is left

The first detailed routing pass still starts from about 1,800 violations, so its first three iterations take about 11 minutes, and the antenna pass adds 7 minutes with its own pin access. A layout that routes clean in its first iteration and needs no diode after detailed routing would remove most of both. A met1 adjustment of 0.7 (run 8) looks a little faster than 0.6 but was not taken through the whole flow. A higher utilisation with padding was not tried.
