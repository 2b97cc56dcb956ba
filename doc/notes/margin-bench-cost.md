# Margin bench cost

The margin bench used to find the errored band with a uniform scan over one UI, five phases 160 ps apart, and halved the step up to three times while every phase was error-free. The errored band is only about 45 ps wide at the slow corner (170 to 215 ps at code 32 of the 63-wire line), so the scan found it only at 40 ps steps, after 20 phases. With the bisection of both edges and the centre check, the bench ran 27 phases. In the CI run of df38bb7 it took 73.8 CPU minutes at ss_95C_1v71.

## Fix

The first run, at phase 0, already holds the latch input (v(dp) - v(dn)) and the pair's own clock (v(xdec.clkp) - v(xdec.clkn)). The bench times every crossing of the latch input in the compared span from the sampling instant before it and averages these times on the UI's circle. Moving the clock later by that mean puts the sampling instants on the crossings, and the earliest and latest crossings mark the ends of the errored band. The bench rounds both ends to the 5 ps grid and measures 5 ps either side of each, so that each edge lies in a 10 ps bracket that one bisection round closes.

The prediction only chooses the phases. If the two phases of a bracket both pass or both fail, the bench measures further phases until each edge is bracketed. It moves out from the band's middle 20 ps at a time while no phase errs, out from the predicted ends 10 ps at a time while every phase errs, and otherwise in from the end of a wide bracket that lies nearer the predicted edge. Any bracket of up to 40 ps is then bisected to 5 ps. The window is still taken from the bit compares alone and held to every phase measured, and the centre is checked as before.

A first form of the search measured the band's middle and a phase 40 ps either side of it (the crossings' spread plus 10 ps, rounded up to 5 ps times a power of two), then bisected each 40 ps bracket in three rounds. It gave the same window in 11 phases.

## Runs

Every run used `signoff sim signoff/hilock.toml margin --corner ss_95C_1v71 -j 2` on the circuit of commit 288c470 while other simulations loaded the machine (load 5 to 7 on 8 cores), so each phase took 126 to 177 CPU s.

| Search | Phases | CPU minutes | Window (ps) | cpm_ui |
|---|---|---|---|---|
| uniform scan | 27 | 66.8 | 220 to 965 | 0.9312 |
| band's middle and 40 ps brackets | 11 | 27.4 | 220 to 965 | 0.9313 |
| band's ends and 10 ps brackets | 8 | 19.7 | 220 to 965 | 0.9312 |

The cpm_ui figures are the same 745 ps window, printed on either side of 0.93125 by rounding. Phase 0 put the crossings from 170.3 to 215.4 ps (128 crossings), and the measured errored phases ran from 170 to 215 ps. In the last run the four probes (210, 220, 965 and 975 ps) bracketed both edges, and the bisection measured 215 and 970 ps. The step in from the nearer end of a wide bracket grows by as far as that end lies past the predicted edge. That step was added after the last run and was not needed in it. The typical and fast corners were not run with the new search.
