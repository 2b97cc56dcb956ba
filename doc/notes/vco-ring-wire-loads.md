# Ring wire loads

The ring's nodes first had no wire load. With 3.4 fF on each of the eight nodes (20 um of met1, from the floorplan sketch), band 1 at the typical corner fell from 629 MHz to 461 MHz at vctrl 0.9 V, 27 % slower, because the stages drive little more than the next stage's small gates and the wire is a third of each node's capacitance. Every band moved by about the same fraction at every corner, which is more than the 15 % band steps and their slack can absorb.

A first repair narrowed the starve bias diode (M13) from 4 to 2.7 um, so that every starve device carried about 1.4 times the leg current. This put band 1 back at 625 MHz at the typical corner, but at the slow corner the diode's larger source-gate voltage left the band legs too little headroom at 1.71 V, band 2 flattened to 557 to 651 MHz over 0.35 to 1.35 V, and its coverage about 625 MHz fell to 4.1 %, below the 5 % of the vco_band row.

The starve devices of all four stages and their latches are now 1.35 times as wide (5.4 um PMOS and 2.7 um NMOS) and the bias diodes are unchanged, so the starve current rises by the ratio of the node capacitances while every bias voltage stays where it was. In a ring-only deck (band 1 at the typical corner, 0.35, 0.9 and 1.35 V) the ring runs at 562, 644 and 710 MHz, against 544, 629 and 701 MHz before the wire loads. On the vco bench at the typical corner, with the lane's delay lines and Q converter as its loads, band 1 now spans 562 to 711 MHz over 0.35 to 1.35 V (coverage 10.1 %), and reaches 625 MHz at 0.777 V with 155 MHz/V, against 545 to 703 MHz (12.5 %), 0.866 V and 164.5 MHz/V before. The ring draws 1.16 mA, 0.04 mA more.
