# Preset through the filter resistor

The preset switch connected vmid to vctrl only, so C1 (200 pF) charged through R1 (8.2 kohm). R1 C1 alone is 1.6 us at the typical corner and about 2.1 us at the slow corner, where both the poly and the MIM run high. From an empty C1, settling within 5 mV of vmid takes 5.1 time constants, which is over 10 us at the slow corner even from an ideal source, and the sequencer's preset time is about 9.75 us at the fastest word clock. The 29 kohm divider behind vmid made it about 50 us.

A second transmission gate now connects vmid straight to C1's top plate, and vmid comes from a buffer in the bias block with a 100 uA tail, which slews C1 at about 0.5 V/us and then settles it through its own output resistance. The lpf bench shows the result at every corner.
