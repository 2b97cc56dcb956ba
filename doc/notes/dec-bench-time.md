# Decision bench run time

The decision bench was the largest single cost of CI, about 35 CPU minutes a corner with the three sign-off runs sharing the cores, and 16 to 19 CPU minutes a corner in the runs below. It ran 31 passes of 282 UI each: a scan of 1.25 UI in 100 ps steps, three bisections of each full-swing edge, the centre at both swings, and six bisections of each 0.1 Vppd edge. Most of the scan's phases lay deep inside the window and told nothing about its edges. A pass took 36 to 45 CPU s at the typical corner, because ngspice's default maximum step, the 10 ps print step, forced about 22,600 of its 25,000 time points. Three quarters of that time went into evaluating the kit's transistor models (ngspice's matrix load).

## Search

The window is nearly a UI wide at every corner, so the bench now looks for each edge near the phase where it is expected. It steps from there towards the edge by strides that double until the result changes, and then bisects:

| Edge | Bounds | First phase tried | First stride | Bracket |
|---|---|---|---|---|
| left, 0.8 Vppd | start phase less one UI, start phase | half a UI before the start phase | 12.5 ps | 12.5 ps |
| right, 0.8 Vppd | start phase, left edge's error-free end plus one UI | 12.5 ps inside that bound | 12.5 ps | 12.5 ps |
| left, 0.1 Vppd | full-swing edge's failing end, centre | 6.25 ps inside the full-swing edge's error-free end | 6.25 ps | 6.25 ps |
| right, 0.1 Vppd | centre, full-swing edge's failing end | middle of the full-swing edge's bracket | 6.25 ps | 6.25 ps |

The search starts at -30 ps, the window centre at the typical corner. Only when that phase has errors does the bench run the old 100 ps scan and start from the middle of its widest error-free run. The right edge needs no failing phase from the scan, because the phase one UI after an error-free phase decides the next bit and so fails. At 0.1 Vppd the left edge lay 2 to 19 ps inside the full-swing one at every corner, since a smaller swing needs more setup time, and the right edge lay within the full-swing one's bracket. When the centre of the full-swing window falls on the start phase, that pass is reused. A search took 9 or 10 passes at the three corners. It stops after 40 passes, and then prints a warning and no figures, so its rows fail.

Each printed width is the distance between the error-free ends of the two brackets, so it is a lower bound, as before. The bench now also prints window_resolution_ps and window_small_resolution_ps, the sum of the two brackets, by which the true width may exceed the printed one. They are at most 25 ps at full swing and 12.5 ps at 0.1 Vppd. The old brackets were the same size (12.5 ps, and about 6.3 ps at 0.1 Vppd), but the old bench did not print them.

## Time step

The maximum step is now 20 ps. Near the left edge at the typical corner and 0.1 Vppd, the errors in 254 bits depended on the step as follows:

| Phase | 5 ps | 10 ps | 20 ps | 50 ps |
|---|---|---|---|---|
| -420 ps | | 62 | 62 | 62 |
| -417.5 ps | | 42 | | 42 |
| -415 ps | 0 | 0 | 17 | 42 |
| -412.5 ps | | | 0 | 0 |

These single passes ran outside signoff, without its ngspice start-up file (ngbehavior=hsa), which moved no window edge in the full runs. The 20 ps step moves that edge by about 1 ps and the 50 ps step by up to 3 ps. A tighter truncation tolerance (trtol=1) did not remove the 50 ps shift. A pass took 25 CPU s at 20 ps and 16 CPU s at 50 ps, against 37 CPU s at 10 ps. An earlier form of the new search (13 passes) gave the same brackets at the typical corner with 10 ps and 20 ps steps, in 422 and 301 CPU s. The 50 ps step would save about another third, but its shift is half the 0.1 Vppd bracket. The 20 bits of settling are 7 % of a pass and were left as they are.

## Figures

The runs below were made on the extracted pair with other jobs on the machine, the new bench with `signoff sim` and the old one on the same netlists with signoff's start-up file, two at a time. The old decision windows at the three sign-off corners equal those of the last CI run.

| Corner | Passes | Decision window, old | Decision window, new | Full-swing window, old | Full-swing window, new | CPU time, old | CPU time, new |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 9 | 780.7 ps (0.976 UI) | 775.0 ps, resolution 12.5 ps (0.969 UI) | 787.5 ps | 775.0 ps, resolution 25 ps | 1126 s | 186 s |
| ss_95C_1v71 | 10 | 774.4 ps (0.968 UI) | 775.0 ps, resolution 12.5 ps (0.969 UI) | 787.5 ps | 787.5 ps, resolution 25 ps | 1085 s | 250 s |
| ff_n40C_1v89 | 9 | 780.8 ps (0.976 UI) | 781.3 ps, resolution 12.5 ps (0.977 UI) | 787.5 ps | 787.5 ps, resolution 25 ps | 970 s | 240 s |
| ff_95C_1v71, crossed | 10 | 780.7 ps | 775.0 ps, resolution 12.5 ps | 787.5 ps (0.984 UI) | 787.5 ps (0.984 UI), resolution 25 ps | 1130 s | 227 s |

Every new window agrees with the old one within its resolution, and the errors at the centre stay 0 at both swings. At ss_95C_1v71_rclow the new bench gave the same windows as at ff_95C_1v71 in 10 passes and 247 CPU s, with every row of signoff/hilock_crossed.toml met. The three sign-off corners together fell from 53 to 11 CPU minutes. The centre moved from -30 to -40 ps at ss_95C_1v71 and at the crossed corner, and stayed at -30 and -20 ps at the other two. idd_ma agrees within 0.01 %, and swing_mv reads up to 1 mV (0.14 %) higher with the 20 ps step.
