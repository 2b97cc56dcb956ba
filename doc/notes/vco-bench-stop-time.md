# VCO bench aborted by its own stop time

At the slow corner one point of the sweep stopped with "Timestep too small" at its last time point, reported on the band1 source. The stop time was 39 times the previous period, a value with many digits, and ngspice ended the run on a step of 1e-23 s. signoff voids the whole run on any ngspice error, so the corner gave no figure, although the other points had run.

The stop time is now rounded up to whole nanoseconds, and the slow corner runs without error.
