# Detector bench time step

The first pd bench ran its transients with a 2 ps print step. ngspice also takes the print step as its largest internal step, so each phase point took about three minutes and the run held 830 MB. At 10 ps each point takes about 25 s, and the net pump current moved by less than 0.2 % at the two phases that were compared (-350 ps and -250 ps). The whole sweep of eight phases now takes about 3.5 minutes a corner.
