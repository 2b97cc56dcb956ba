# Cell multiplier lost in ngspice

An early test deck tapered the stages with m=2 and m=3 on the stage instances, and each stage then drew one unit tail per m instead of ten. In ngspice's default compatibility mode, an m on a subcircuit instance replaces the m of the devices inside that subcircuit, for every instance of it. signoff runs with ngbehavior=hsa, where the multipliers do combine, but a deck run outside signoff does not. The stages in spice/la.spice are therefore built from separate la_stage instances wired in parallel.
