# VCO control knee below 0.5 V

The first cut of the control path put the native follower's resistor onto a regular nfet_01v8 diode (W=2 L=0.5). The diode sat near 0.55 V, so no current flowed into the resistor until vctrl reached about 0.4 V. Each band was flat from 0 V to 0.4 V and spanned only about +-10 % of its centre over 0.35 to 1.35 V, short of the +-12.5 % that the band plan needs.

The diode is now a wide nfet_01v8_lvt (W=10 L=0.5) that runs in weak inversion, and the native follower was widened to W=16 to lift its source further above vctrl. The resistor current now grows almost linearly from about 0.2 V, and band 1 spans 545 to 703 MHz (+-12.6 %) over 0.35 to 1.35 V at the typical corner.
