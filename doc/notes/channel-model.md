# Channel model

The channel is the project's own RLGC model of the flex and trace between the module's amplifier and the pads. Each of the two 50 ohm legs is a loss ladder of 8 sections followed by a lossless T line of 750 ps (`rel=10`). The legs are uncoupled, so the differential loss between 100 ohm terminations equals the loss of one leg between 50 ohm terminations. The subcircuit `channel inp inn outp outn` adds 200 fF from every pin to node 0 for the pads and ESD, and `channel_line` is the same line without them.

Each section holds a DC resistor and eleven parallel R-L pairs in series, with corners from 1 MHz to 100 GHz at two a decade, and the dual series R-C branches in shunt. The pairs are fitted to a resistance of Rdc + Rs sqrt(f) and a dielectric term of tan delta 0.02. The generator solves Rs for 4.0 dB of line loss at 625 MHz on the rounded element values that it writes.

You regenerate the netlist and the loss plot with:

```
.venv/bin/python channel/gen_channel.py -o channel/channel.spice --plot doc/img/channel_loss.png
```

## Results

The figures below come from ngspice on the generated netlist, driven between 50 ohm terminations per leg.

| Quantity | Line | With 200 fF pads |
|---|---|---|
| Insertion loss at 625 MHz | 4.000 dB | 4.006 dB |
| Group delay at 625 MHz | 823 ps | 832 ps |
| Largest S21 difference from the Python model, 1 MHz to 10 GHz | 1.2e-8 | 1.2e-8 |
| Pulse (800 ps, 10 ps edges) against the inverse FFT of S21 | | 0.05 % of the peak |
| PRBS7, 150 ps edges, clock at the mean edge centre, 134 bits | | 0 errors, 0.469 UI margin |

The pulse peaks at 395.5 mV for a 1 V open-circuit pulse.
