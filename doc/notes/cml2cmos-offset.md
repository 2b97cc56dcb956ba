# Converter offset with a fixed tail

The first cut of cml2cmos had its tail gates tied to vdd. A DC sweep at the typical corner put the mirror output at 0.65 V with the inputs balanced, while the following inverter tripped at 0.85 V, so the converter switched only at +0.12 V of differential input. At 0.4 Vppd the delay grew from 190 ps to 330 ps, and each amplifier with its inverter drew from 110 uA to 260 uA over the corners.

Each tail gate now sits on its own mirror gate node, which sets the balanced output where a PMOS diode and the tail carry the same current, close to an inverter's trip point. The input offset fell to 15 mV or less at every corner. The first inverter has a P/N width ratio of 4 to even out the slow falling edge of the mirror output, and out and outb now differ by less than 10 ps.
