# Decision bench run time

The decision bench was the largest single cost of CI, about 35 CPU minutes a corner with the three sign-off runs sharing the cores, and 18.8 minutes (1126 CPU s) at the typical corner on a quiet machine. It ran 31 passes of 282 UI each: a scan of 1.25 UI in 100 ps steps, three bisections of each full-swing edge, the centre at both swings, and six bisections of each 0.1 Vppd edge. Most of the scan's phases lay deep inside the window and told nothing about its edges. A pass took 36 to 45 CPU s at the typical corner, because ngspice's default maximum step, the 10 ps print step, forced about 22,600 of its 25,000 time points. Three quarters of that time is the loading of the kit's transistor models.

## Search

The window is nearly a UI wide at every corner, so the bench now looks for each edge near the phase where it is expected, and steps towards it by doubling strides until the result changes, then bisects:

| Edge | Bounds | First phase tried | First stride | Bracket |
|---|---|---|---|---|
| left, 0.8 Vppd | start phase less one UI, start phase | half a UI before the start phase | 25 ps | 12.5 ps |
| right, 0.8 Vppd | start phase, left edge's error-free end plus one UI | 12.5 ps inside that bound | 12.5 ps | 12.5 ps |
| left, 0.1 Vppd | full-swing edge's failing end, centre | 6.25 ps inside the full-swing edge | 12.5 ps | 6.25 ps |
| right, 0.1 Vppd | centre, full-swing edge's failing end | 6.25 ps inside the full-swing edge | 12.5 ps | 6.25 ps |

The search starts at -30 ps, the window centre at the typical corner. Only when that phase has errors does the bench run the old 100 ps scan and start from the middle of its widest error-free run. The right edge needs no failing phase from the scan, because the phase one UI after an error-free phase decides the next bit and so fails. When the centre of the full-swing window falls on the start phase, that pass is reused. A search took 13 passes at each of the three corners. It stops after 40 passes, and then prints a warning and no figures, so its rows fail.

Each printed width is the distance between the error-free ends of the two brackets, so it is a lower bound, as before. The bench now also prints window_resolution_ps and window_small_resolution_ps, the sum of the two brackets, which the true width may exceed the printed one by. These are at most 25 ps at full swing and 12.5 ps at 0.1 Vppd. The old brackets were the same size (12.5 ps, and about 6.3 ps at 0.1 Vppd), but the old bench did not print them.

## Time step

The maximum step is now 20 ps. Near the left edge at the typical corner and 0.1 Vppd, the errors in 254 bits depended on the step as follows:

| Phase | 5 ps | 10 ps | 20 ps | 50 ps |
|---|---|---|---|---|
| -420 ps | | 62 | 62 | 62 |
| -417.5 ps | | 42 | | 42 |
| -415 ps | 0 | 0 | 17 | 42 |
| -412.5 ps | | | 0 | 0 |

The 20 ps step moves that edge by about 1 ps and the 50 ps step by up to 3 ps. A tighter truncation tolerance (trtol=1) did not remove the 50 ps shift. A pass took 25 CPU s at 20 ps and 16 CPU s at 50 ps, against 37 CPU s at 10 ps. The whole new search at the typical corner gave the same brackets at 10 ps and 20 ps (422 and 301 CPU s). The 50 ps step would save about another third, but its shift is half the 0.1 Vppd bracket. The 20 bits of settling are 7 % of a pass and were left as they are.

## Figures

Runs of `signoff sim signoff/hilock_dec.toml dec` on the extracted pair, two at a time:

| Corner | Old decision window | New decision window | New full-swing window | Old CPU time | New CPU time |
|---|---|---|---|---|---|
| tt_27C_1v80 | 780.7 ps (0.976 UI) | 776.6 ps, resolution 9.4 ps (0.971 UI) | 775.0 ps, resolution 25 ps (old 787.5 ps) | 1126 s | 301 s |
| ss_95C_1v71 | 774.4 ps (0.968 UI) | 776.6 ps, resolution 10.9 ps (0.971 UI) | 787.5 ps, resolution 25 ps | | 265 s |
| ff_n40C_1v89 | 780.8 ps (0.976 UI) | 782.8 ps, resolution 10.9 ps (0.979 UI) | 787.5 ps, resolution 25 ps | | 307 s |

The old figures at ss and ff are from CI. Every new window agrees with the old one within its resolution, and the errors at the centre stay 0 at both swings.
