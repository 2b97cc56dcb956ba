# Decision pair: phase sweep missed the window edge

The first phase sweep of the dec bench covered one UI centred on the nominal bit centre (-400 ps to +400 ps around the clock's rising crossing at 450 ps). At the typical corner every phase from -400 ps to +375 ps was error-free, so the left edge of the window lay outside the sweep and the width could not be measured. The clock buffer delays the sampling instant by about 40 ps (60 ps at the slow corner) against the clock input, which moves the window early by that amount.

The bench now sweeps 1.25 UI (-600 ps to +400 ps) in 50 ps steps, so both edges always fall inside, and bisects each edge to 12.5 ps. It prints a warning when the error-free run still reaches an end of the sweep.
