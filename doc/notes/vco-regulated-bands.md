# Ring bands and rate

This note records the regulated ring that was tried and not adopted (design note "Regulated ring not adopted"). Its figures come from that ring's schematic, which the lane does not use. The lane's ring is described in the notes on its eight bands and its start-up detector.

The ring's starve current is the control current times three switched ratios. Band0 and band1 add legs of 8 and 16 units to a base leg of 50 units (M8, MB0, MB1), so the four codes of band1..band0 step the leg current by about 16, 14 and 12 %. Band2 changes the starve bias diode instead: while band2 is 0, five more units of the starve width (M13B) share the leg current with the five units of M13, which moves the ring down by about four band steps. The rate bit takes two of the eight units of the control mirror (M6R) out of circuit, so every band runs at 0.83 to 0.88 of its rate-0 frequency at rate 1. You select the band with band2..band0 (band 0 is the slowest code, band 7 the fastest) and the line rate with rate.

| Input | Device | Effect on the starve current |
|---|---|---|
| band0 = 1 | MB0, 8 units | +8 units on 50 |
| band1 = 1 | MB1, 16 units | +16 units on 50 |
| band2 = 0 | M13B, 5 units of 5.4 um | halved, less the switch's drop |
| rate = 1 | M6R off, 6 of 8 units left | times 0.75 |

The legs scale with the control mirror's reference diode (M7, 17 units), which places 625 MHz inside the band set at the slow and fast locked corners.

## Measured

Schematic of the cell, lumped loads on the I and Q outputs, each band at vctrl 0.35 and 1.35 V. With the lane's two delay lines on I and the Q converter in place of the lumped loads, band 0 at vctrl 0.99 V at tt ran 619.2 MHz against 620.1 MHz. The coverage is the smaller of the two margins of the best band about 625 MHz (rate 0) or 531.25 MHz (rate 1).

| Corner | Band at 625 MHz | 0.35 V | 1.35 V | Coverage |
|---|---|---|---|---|
| tt_27C_1v80 | 0 | 507.3 MHz | 689.9 MHz | 10.4 % |
| ss_95C_1v71 | 3 | 570.4 MHz | 670.1 MHz | 7.2 % |
| ff_n40C_1v89 | 0 | 583.4 MHz | 811.0 MHz | 6.7 % |
| ss_n40C_1v71 | 6 | 598.2 MHz | 662.6 MHz | 4.3 % |
| ss_95C_1v71_rclow | 0 | 541.5 MHz | 667.8 MHz | 6.8 % |
| ff_n40C_1v89_rchigh | 1 | 521.7 MHz | 746.8 MHz | 16.5 % |
| ff_95C_1v71 | 0 | 682.7 MHz | 889.3 MHz | none |

At rate 1 the locked corners hold 531.25 MHz with 14.3 % at tt_27C_1v80 (band 0, 420 to 607 MHz), 13.4 % at ss_95C_1v71 (band 2, 460 to 605 MHz) and 9.8 % at ff_n40C_1v89 (band 0, 479 to 705 MHz). The crossed corners were not run at rate 1.

Kvco, as the lock band's mean slope from 0.35 to 1.35 V, is 183 MHz/V at tt_27C_1v80, 100 MHz/V at ss_95C_1v71 and 228 MHz/V at ff_n40C_1v89, against the 130 to 190 MHz/V for which the loop was sized. The first lane had 153, 109 and 177 MHz/V.

Two crossed corners miss. At ff_95C_1v71 band 0 starts at 683 MHz at vctrl 0.35 V, so no band holds 625 MHz, and at ss_n40C_1v71 the best band covers 4.3 % against 5 %. The spread between these two corners is 1.7 at vctrl 0.35 V in band 0.

## Why the slow corners are short

In the upper bands the span over vctrl shrinks: at ss, 95 C band 3 runs 570 to 670 MHz (Kvco about 100 MHz/V) while at tt band 0 runs 507 to 690 MHz (183 MHz/V). At 1.5 V the stages are partly limited by headroom, so added starve current buys less frequency. Doubling the starve widths with their bias diodes (same current, lower overdrive) raised band 7 at ss, -40 C from 561 to 650 MHz at 1.35 V, and is kept. The eight bands span that spread only where the top bands keep their range.

## Attempts

| Change | Result |
|---|---|
| Band2 switch (M13S) of 2 um | Its drop left half of the band2 step, so band 4 sat on band 3. It is 8 um now. |
| Band2 and rate diodes of 0.8 and 0.5 um | The narrow devices' threshold differs from the 5.4 um starves, and every band ran about 25 % slow. The diodes now use the starve width. |
| Control resistor R1 from 39 to 12 um | Kvco at tt rose from about 100 to 160 MHz/V, at ss from 70 to 80 MHz/V. |
