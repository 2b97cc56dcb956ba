# vmid buffer load with standard PMOS

The first vmid buffer was a five-transistor OTA with a pfet_01v8 mirror of 4 um by 1 um. Its operating point at the fast corner had the mirror's diode at 0.31 V, 1.58 V below vdd, with the tail pushed out of saturation, and vmid came out 34 mV below the divider at the fast corner and 26 mV below it at the typical corner (bias bench, schematic). The standard SKY130 PMOS needs far more Vsg than the mirror has at 50 uA, as the bias pass device showed before. The mirror is now pfet_01v8_lvt, four fingers of 4 um by 1 um, and the input pair is widened to four fingers, so that vmid lies within 3 mV of the divider at every corner.
