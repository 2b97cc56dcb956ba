# VCO control delay from the starve-bias decoupling

The first cut placed 0.8 pF of MIM on each starve bias (vgp and vgn) to hold them against ring kickback. An AC run from vctrl to vgn at the typical corner gave a 34 MHz bandwidth, about 6.7 ns of delay at 2 MHz, well above the 1.5 ns that the loop budget allows for the whole loop.

Both capacitors were removed. The same run now gives 86 MHz and about 3.0 ns, which is set by the diodes and the starve gates themselves. The kickback left on vgn is about 8 mVpp at eight times the ring frequency, and the frequency moved by 0.1 %. The decoupling on vbn stays, because vbn is shared with the rest of the lane.
