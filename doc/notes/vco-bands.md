# Ring bands and rate

The ring's starve current is the control current times three switched ratios. Band0 and band1 add legs of 8 and 16 units to a base leg of 50 units (M8, MB0, MB1), so the four codes of band1..band0 step the leg current by about 16, 14 and 12 %. Band2 changes the starve bias diode instead: while band2 is 0, five more units of the starve width (M13B) share the leg current with the five units of M13, which moves the ring down by about four band steps. The rate bit takes two of the eight units of the control mirror (M6R) out of circuit, so every band runs about 0.83 times slower at rate 1. Band 0 is the slowest code and band 7 the fastest.

| Input | Device | Effect on the starve current |
|---|---|---|
| band0 = 1 | MB0, 8 units | +8 units on 50 |
| band1 = 1 | MB1, 16 units | +16 units on 50 |
| band2 = 0 | M13B, 5 units of 5.4 um | divided by about 1.9 (nominal 2) |
| rate = 1 | M6R off, 6 of 8 units left | times 0.75 |

The legs scale with the control mirror's reference diode (M7, 15 units), which places 625 MHz inside the band set at the slow and fast corners.

## Measured

Schematic of the cell, lumped loads on the I and Q outputs, rate 0, each band at vctrl 0.35 and 1.35 V. The coverage is the smaller of the two margins of the best band about 625 MHz (rate 0) or 531.25 MHz (rate 1).

| Corner | Band at 625 MHz | 0.35 V | 1.35 V | Coverage | Band at 531.25 MHz | Coverage |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | 515.4 MHz | 689.8 MHz | 10.4 % | 0 | 15.5 % |
| ss_95C_1v71 | 3 | 574.9 MHz | 656.7 MHz | 5.1 % | 2 | 11.8 % |
| ff_n40C_1v89 | 0 | 591.5 MHz | 809.3 MHz | 5.4 % | 0 | 8.6 % |

At the crossed corners, with the reference diode at 16 units (about 4 % slower than above), the coverage about 625 MHz was 3.2 % at ss_n40C_1v71 (band 6), 6.9 % at ss_95C_1v71_rclow (band 1) and 15.8 % at ff_n40C_1v89_rchigh (band 1). At ff_95C_1v71 band 0 started at 650 MHz at vctrl 0.35 V, so no band held 625 MHz. The 4 % shift lowers the slow crossed corners' shortfall a little and makes the fast hot one worse.

## Why the slow corners are short

In the upper bands the span over vctrl shrinks: at ss, 95 C band 3 runs 575 to 657 MHz (Kvco about 80 MHz/V) while at tt band 0 runs 515 to 690 MHz. At 1.5 V the stages are partly limited by headroom, so added starve current buys less frequency. Doubling the starve widths with their bias diodes (same current, lower overdrive) raised band 7 at ss, -40 C from 561 to 650 MHz at 1.35 V, and is kept. The spread between ss, -40 C with high R and C and ff, 95 C with low R and C is 1.7 at vctrl 0.35 V in band 0, which the eight bands span only where the top bands keep their range.

## Attempts

| Change | Result |
|---|---|
| Band2 switch (M13S) of 2 um | Its drop left half of the band2 step, so band 4 sat on band 3. It is 8 um now. |
| Band2 and rate diodes of 0.8 and 0.5 um | The narrow devices' threshold differs from the 5.4 um starves, and every band ran about 25 % slow. The diodes now use the starve width. |
| Control resistor R1 from 39 to 12 um | Kvco at tt rose from about 100 to 160 MHz/V, at ss from 70 to 80 MHz/V. |
