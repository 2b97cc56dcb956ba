# Ring frequency over temperature

This note records the regulated ring that was tried and not adopted (design note "Regulated ring not adopted"). Its figures come from that ring's schematic, which the lane does not use. The lane's ring is described in the notes on its eight bands and its start-up detector.

The ring's frequency at a fixed vctrl must stay within +-3 % of its 27 C value from -40 to 95 C at each process corner. It does not yet: the regulated ring runs 16 to 19 % faster at 95 C than at -40 C, more than the first lane's ring (580 to 657 MHz, 12.5 %).

## Measured

Schematic of the cell, lumped loads on the I and Q outputs, vctrl held at the 27 C lock point of the corner's band, temperature set in the run and the corner's process, R and C and supply kept.

| Corner | Band, vctrl | -40 C | 0 C | 27 C | 60 C | 95 C |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0, 0.99 V | -10.9 % | -3.8 % | 619.8 MHz | +3.7 % | +6.9 % |
| ss_95C_1v71 | 3, 0.90 V | -10.1 % | -3.3 % | 601.7 MHz | +3.0 % | +5.2 % |
| ff_n40C_1v89 | 0, 0.53 V | -10.2 % | -3.9 % | 661.9 MHz | +4.5 % | +9.0 % |

vreg moved by at most 8 mV over the range, so the regulator is not the cause. With the earlier, unfiltered start-up detector the spread at tt was about 1.5 % narrower (-9.8 to +5.8 %).

## Cause

Both parts of the starve current rise with temperature or hold still. The control current is the voltage between the native follower's source and the lvt diode across R1, and both the follower's gate-source voltage and the diode's voltage fall when hot, so at the lock point that current rises by roughly 0.4 %/C. The fixed unit follows vbg across the bias block's res_high_po, whose temperature coefficient is small. At 1.5 V the stages are partly limited by headroom, and their thresholds also fall when hot.

## Attempts

| Change | Result at tt (unfiltered detector, -9.8 and +5.8 % before) |
|---|---|
| R1 as res_generic_nd (0.5 um by 50 and 70 um, about +0.14 %/C) in place of res_high_po | -9.3 and -9.2 % at -40 C, +5.2 and +5.3 % at 95 C, almost no change |

A resistor cannot cancel 0.4 %/C. The next step is a current that falls when hot (a threshold across a resistor) in place of part of the fixed unit, sized so that the sum falls by about 0.1 %/C. It was not built on the regulated ring. The lane's ring on vdd carries such a current now (design note on the ring's temperature attempts, attempt 2).
