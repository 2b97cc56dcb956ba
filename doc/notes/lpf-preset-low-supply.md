# Preset switch weak at 1.71 V

The preset transmission gate (nfet_01v8 W=10, pfet_01v8 W=20) is designed for about 0.4 kohm, which keeps vctrl within 60 mV of vmid while C1 charges through R1 from empty. The lpf bench reads vctrl 200 ns after preset with vmid behind 200 ohm. It gave 44, 54 and 27 mV at the locked corners, but 90 mV at ss, -40 C, 1.71 V and 63 mV at ss, 95 C, 1.71 V with low R and C. At vmid, about 0.86 V, the standard PMOS has only about 0.86 V of gate drive, which is below its threshold in the slow process when cold, so the NMOS carries the charging current alone. With low poly resistance the charging current through R1 is also larger.

The switch can be made of low-Vt devices (nfet_01v8_lvt, and pfet_01v8_lvt at L=0.35), or the NMOS can be widened. The other blocks that run from vmid are not affected, because the error lasts only while C1 charges.
