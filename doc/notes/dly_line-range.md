# Delay line range and step spread

The first cut of the delay line had four loaded stages with eight switched loads each (inverted NMOS capacitors of 1.5 by 1 um). At the fast corner its monotonic range was 406 ps, below the 480 ps that the specification asks for, and its steps fell from 14 ps at low codes to 11.5 ps at code 30.

The steps shrink because each loaded stage's time constant grows toward the 800 ps half-period of the clock. The stage output then no longer settles before the next edge, and every added load buys less delay than the one before it.

The second cut had six loaded stages with 2.3 by 1 um capacitors, and its 31 loads were dealt round-robin over them, so no stage carried more than six. At the fast corner the range was 624 ps and every step lay between 17.2 and 21.5 ps. The largest step at the slow corner was 28.7 ps. That range is shorter than the eye, so the trained error-free window ran into code 31 at every corner.

## The 63-wire line

The line now has nine loaded stages between its input stage and its output buffer, and its 63 loads (the same 2.3 by 1 um capacitors) are dealt round-robin over them, seven a stage. Three more stages rather than two keep the loads on each stage at seven, close to the six of the second cut, so the last loads still buy most of a step. The delay bench gave these figures (schematic, dec_pair extracted):

| Corner | Code 0 delay | Monotonic range | Largest step | Smallest step | Swing at code 63 | Line current |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 609 ps | 1294 ps | 27.0 ps | 12.3 ps | 578 mVppd | 2.22 mA |
| ss_95C_1v71 | 713 ps | 1370 ps | 30.7 ps | 11.3 ps | 465 mVppd | 2.18 mA |
| ff_n40C_1v89 | 512 ps | 1182 ps | 22.8 ps | 13.8 ps | 615 mVppd | 2.25 mA |

The steps still fall along the line, from about 21 ps to 15 ps at the fast corner and from 29 ps to 14 ps at the slow corner, because the stages' time constants grow toward the half-period as their loads come in. The middle code of an error-free window is therefore not the middle of its delay, so the code must be centred in delay from the measured table rather than in codes.

Note that the load after each last-stage load (codes 10, 19, 28 and so on, on tap1) gives a step 2 to 4 ps longer than its neighbours, and the last-stage load before it one about as much shorter, in the stepped-code bench. Runs of each code on its own from the operating point did not show it (26.0 and 27.2 ps at codes 9 and 10 at the slow corner), so part of it is the line's response to a load switched between edges. The largest step at the slow corner (30.7 ps, code 10) is one of these.

The crossed corners gave these (delay bench at each one):

| Crossed corner | Monotonic range | Largest step | Swing at code 63 |
|---|---|---|---|
| ss_n40C_1v71 | 1354 ps | 28.3 ps | 791 mVppd |
| ff_95C_1v71 | 1198 ps | 24.8 ps | 307 mVppd |
| ss_95C_1v71_rclow | 1186 ps | 25.3 ps | 164 mVppd |
| ff_n40C_1v89_rchigh | 1363 ps | 27.9 ps | 917 mVppd |

## Swing at the long codes

The output swing falls as the loads come in, most likely because each loaded stage settles less within a half-period and its gain at 625 MHz drops. At code 63 it is 578 mVppd at the typical corner (836 at code 0), 465 at the slow corner and 615 at the fast corner. It is lowest at the hot crossed corners with the supply at 1.71 V, 307 mVppd at ff_95C_1v71 and 164 at ss_95C_1v71_rclow. At ss_95C_1v71_rclow, where the poly resistors are low and the devices slow, the stages' gain is lowest and the swing falls from 604 mVppd at code 0 to 464 at code 31 and 164 at code 63. That corner's decision latches would then see a weak clock at the top of the line, so a search there could find its late window edge early. This is not fixed. More tail current in the loaded stages would restore the gain, but a fifth unit in each would add about 0.45 mA a line, which takes both lines past their 2 mA budget. A fix could instead widen the input pairs or spread the loads over more stages, and every corner must then be run again.

Each line draws 2.22 mA at the typical corner, 0.58 mA more than the second cut (1.64 mA), so the two lines add about 1.16 mA to the lane.
