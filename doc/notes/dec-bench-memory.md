# Decision bench out of memory at the slow corner

The first CI run with the drawn decision pair lost the decision bench at ss_95C_1v71 after 28 of its 31 passes: the kernel's out-of-memory killer stopped ngspice at 4.0 GB. Every pass of the bench's control loop kept a whole transient plot, every node of the extracted pair and its converters, so the run grew by about 140 MB a pass while three sign-off runs shared the machine.

The bench now issues `save` for the four outputs and the supply current after each `reset` (reset clears the save list), and a run stays near 165 MB. The figures do not change, since the bench reads only those vectors.
