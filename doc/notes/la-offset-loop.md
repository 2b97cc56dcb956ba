# Amplifier offset loop

The amplifier cancels its own offset with a loop around all three stages (cell la_offset). Two 2 Mohm res_xhigh_po resistors and a 2.3 pF MIM capacitor across their far ends low-pass the output pair at about 17 kHz. The filtered difference drives an NMOS pair (W = 20 um, L = 0.5 um) on 100 uA from two of the amplifier's unit tails, and its drains pull current out of the first stage's loads. The loop's gain (the DC gain falls by 11.6 dB at tt) lifts the high-pass corner to 60 kHz. The transient decks start from the operating point, where the capacitor already holds the settled state for an idle input, so no bits are spent settling the loop.

## First cut short of loop gain

The first pair was 8 um wide. The loop then lowered the DC gain by only 9.7 dB, a loop gain of 2.0, which would have cut the offset at the latches by about three. Because the pair runs near weak inversion, widening it to 20 um raised gm for the same 100 uA, and the loop gain rose to 2.8. More current would raise the loop gain further, but the offset loop and the signal detect share a budget of 0.2 mA.

## Corner above 100 kHz at the fast corner

With 2.05 pF the corner was 68 kHz at tt and 102 kHz at ff_n40C_1v89, where the loop's gain is highest. The capacitor was enlarged to 2.3 pF, which places the corners as in the table.

## Figures

The amplifier was measured with the la bench (`signoff sim signoff/hilock.toml la --corner CORNER`, schematic). The corner is where the gain, pad to output, falls 3 dB below its value at 10 MHz. The droop in the last two columns is that of one pole at this corner over 31 bits.

| Corner | Gain (dB) | Bandwidth (GHz) | Current (mA) | Corner (kHz) | Droop at 1.25 GBd (%) | Droop at 1.0625 GBd (%) |
|---|---|---|---|---|---|---|
| tt_27C_1v80, no loop | 28.70 | 1.270 | 3.554 | none | none | none |
| tt_27C_1v80 | 28.67 | 1.215 | 3.654 | 60.3 | 0.94 | 1.10 |
| ss_95C_1v71 | 26.57 | 1.010 | 3.140 | 39.3 | 0.61 | 0.72 |
| ff_n40C_1v89 | 30.02 | 1.553 | 4.351 | 90.9 | 1.41 | 1.65 |

The bandwidth falls by 4 %, mostly from the 15 fF of estimated wire load on each output toward the loop.

At the crossed corners (`signoff sim benches/crossed.toml la`) the corner lies between 45 kHz (ff_95C_1v71) and 83 kHz (ss_n40C_1v71), and the gain (22.8 to 34.4 dB), bandwidth (0.960 to 1.557 GHz) and swing rows are met.

The clock phase margin at ss_95C_1v71 (margin bench, extracted decision pair) is 0.9313 UI with the loop, the same as without it, and the error-free window moved from 100 to 845 ps to 110 to 855 ps.

The droop bench (`signoff sim signoff/hilock.toml droop`) sends PRBS7 with one inserted run of 31 ones and one of 31 zeros through the channel at 20 mVppd launched, at 1.25 and at 1.0625 GBd (the bench clock slowed to 531.25 MHz). These figures were read at the latches' own clock edges on the 31-wire line. On the 63-wire line those edges fall on the data crossings at ff, so the bench now reads at the latch input's own eye centre (design note on the droop at the fast corner). The droop there is smaller than one pole's. The amplifier already compresses at 20 mVppd, and at 8 mVppd, nearer its linear range, the droop grows but stays below one pole's. This suggests that the channel's slow tail still rises during a run, which was not checked on its own.

| Corner | Droop at 1.25 GBd (%) | Droop at 1.0625 GBd (%) | Level at the latch input (mV) | Errors |
|---|---|---|---|---|
| tt_27C_1v80 | 0.183 | 0.388 | 209.0 | 0 in 376 bits |
| ss_95C_1v71 | 0.326 | 0.268 | 184.7 | 0 in 376 bits |
| ff_n40C_1v89 | 0.350 | 0.567 | 218.6 | 0 in 376 bits |
| tt_27C_1v80, 8 mVppd launched | 0.255 | 0.518 | 95.6 | 0 in 376 bits |

The run of ones droops more than the run of zeros in every case (0.05 to 0.30 % for the zeros). The bench takes 2.5 to 3.3 CPU minutes a corner for both rates.

## Residual offset

Over 40 mismatch samples at tt (`make la-offset`), the output's DC at the operating point, referred to the pads by the gain at 10 MHz, has a sigma of 0.585 mV, against 3.0 mV without the loop. At the latch input the sigma is 15.9 mV, against 77 mV. The model takes 3 sigma, 1.755 mV, as la_offset at every corner, from the file that make la-offset writes.

With 20 mVppd launched, the 16 mismatch samples of the sensitivity floor gave no error in 254 bits each. Their eyes at the latch input were 240 to 284 mV tall with centres between -12.4 and +34.6 mV, so every eye was at least 86 mV clear of 0 V. Each sample took 2.0 to 2.4 CPU minutes.

At the specification's 60 mVppd (row sensitivity, 8 samples) every sample was error-free, with eyes of 561 to 634 mV and centres between -4.8 and +7.7 mV, against 519 to 634 mV and -90 to +18 mV without the loop, in 2.0 to 2.2 CPU minutes a sample.
