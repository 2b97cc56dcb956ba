# Ring noise: a held random source that stopped drawing

The ring's noise bench drives each of the ring's eight nodes with a trrandom current source that holds a Gaussian value for a fixed time. Two failures were met before the bench gave a random walk.

## Memory of the first transient

The first runs held each value 20 ps and kept every node of the deck. After 31 CPU minutes each ngspice held 3.5 GB and grew by about 80 MB a minute, with two runs side by side and 14 GB free, so both were stopped. Each change of a held value is a breakpoint, after which ngspice cuts its step tenfold, so the run takes about five points every 20 ps. The bench now saves only the ring's outputs (ip and in) and the current of one source.

## A source that stopped after two values

The next runs held each value 50 ps to halve the breakpoints, with a 20 ps maximum step. Both finished in about 9 CPU minutes and read a period jitter of 28 fs at tt and 14 fs at ss, with a fit through the origin of r2 -0.79 and -0.71: the accumulated variance did not grow with the number of periods. The same deck without the sources gave a flat variance of the same size (about 0.12 ps rms at each crossing, the interpolation of the crossings between time points), and with sources 100 times larger the ring's jitter hardly changed.

The current of one source, saved over 30 ns, held only two values: ngspice 45 stopped drawing after the second hold. A resistor deck reproduced it with a 50 ps hold and a 20 ps step (0.27 mA rms asked 1 mA), while holds of 10, 20, 30, 40 and 60 ps with a 20 ps step, and 50 ps with 10 or 25 ps, drew correctly.

The hold is now 40 ps, twice the maximum step, which keeps the sources flat within 1 dB to about 6.5 GHz, ten times the ring's frequency. The bench saves the current of the source on s1p, counts the values it held and their rms, and fails unless it drew at least 90 % of the holds within 5 % of the rms asked. At tt and ss it drew 83,300 values within 0.1 %, and the fits gave r2 0.93 and 0.99 with a period jitter of about 0.8 ps.
