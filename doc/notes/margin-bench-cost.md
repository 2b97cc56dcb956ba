# Margin bench cost

The margin bench used to find the errored band with a uniform scan over one UI, five phases 160 ps apart, and halved the step up to three times while every phase was error-free. The errored band is only about 45 ps wide at the slow corner (170 to 215 ps at code 32 of the 63-wire line), so the scan found it only at 40 ps steps, after 20 phases. With the bisection of both edges and the centre check, the bench ran 27 phases. In the CI run of df38bb7 it took 73.8 CPU minutes at ss_95C_1v71.

## Fix

The first run, at phase 0, already holds the latch input (v(dp) - v(dn)) and the pair's own clock (v(xdec.clkp) - v(xdec.clkn)). The bench times every crossing of the latch input in the compared span from the sampling instant before it and takes the circular mean over the UI. Moving the clock later by that mean puts the sampling instants on the crossings, which is the middle of the errored band. The bench then measures that phase (rounded to the 5 ps grid) and a phase either side of it, as far out as the crossings' spread plus 10 ps, rounded up to 5 ps times a power of two. Each edge is then bisected from a 40 ps bracket to 5 ps in three rounds.

The prediction only chooses the phases. If the middle shows no errors, the bench measures further phases outward from it, 20 ps apart on both sides, until one errs. If a phase expected to be clean errs, the bracket is stepped outward by measurement. The window is still taken from the bit compares alone and held to every phase measured, and the centre is checked as before.

## Runs

Both runs used `signoff sim signoff/hilock.toml margin --corner ss_95C_1v71 -j 2` on commit 288c470's circuit while other simulations loaded the machine (load 5 to 7 on 8 cores), so each phase took 135 to 177 CPU s.

| Bench | Phases | CPU minutes | Window (ps) | cpm_ui |
|---|---|---|---|---|
| uniform scan | 27 | 66.8 | 220 to 965 | 0.9312 |
| predicted band | 11 | 27.4 | 220 to 965 | 0.9313 |

The two cpm_ui figures are the same 745 ps window, printed on either side of 0.93125 by rounding. Phase 0 predicted crossings from 170.3 to 215.4 ps (128 crossings), and the measured errored phases ran from 170 to 215 ps. The first three probes (190, 230 and 950 ps) bracketed both edges, and the bisection then measured 210, 970, 220, 960, 215 and 965 ps. The typical and fast corners were not run with the new search.
