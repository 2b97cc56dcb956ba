# Delay line range and step spread

The first cut of the delay line had four loaded stages with eight switched loads each (inverted NMOS capacitors of 1.5 by 1 um). At the fast corner its monotonic range was 406 ps, below the 480 ps that the specification asks for, and its steps fell from 14 ps at low codes to 11.5 ps at code 30.

The steps shrink because each loaded stage's time constant grows toward the 800 ps half-period of the clock. The stage output then no longer settles before the next edge, and every added load buys less delay than the one before it.

The line now has six loaded stages with 2.3 by 1 um capacitors, and the 31 loads are dealt round-robin over them, so no stage carries more than six. At the fast corner the range is 624 ps and every step lies between 17.2 and 21.5 ps. The largest step at the slow corner is 28.7 ps.

Note that the loads on the last loaded stage (codes 6, 12, 18, 24 and 30) still give steps about 1 ps shorter than their neighbours, because the larger output buffer is less sensitive to the slope of its input.
