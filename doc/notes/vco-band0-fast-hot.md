# Lowest band too fast when hot with low poly resistance

After the ring's starve devices were widened for the wire loads, the vco bench at ff, 95 C, 1.71 V with low R and C put band 0 at 608.8 MHz at vctrl 0.35 V and 753.4 MHz at 1.35 V. No band then reached down to 593.75 MHz, so the band that holds 625 MHz covered only 2.6 % below it, against the 5 % of the vco_band row. Before the widening the same corner gave 589.7 MHz and 5.6 %. The ring's current follows vbg across a res_high_po, so the low poly corner and the heat both raise it, and this crossing is the fastest state of the ring that the specification's ranges allow. The locked fast corner is cold, so it does not reach it.

## Band windows

The ring sees the band only through the starve bias, so its frequency at each corner is a function of the current in the bias diode (M13) alone. The 48 points of the vco bench at each corner, together with a DC run of the control path and band legs, give that function to within about 1 %, and it tells how many leg units a band must have for it to span 593.75 to 656.25 MHz over vctrl 0.35 to 1.35 V. The units below are those of the first cut, with 59 units in the reference diode (M7).

| Corner | Band before | Leg units that cover 625 MHz +-5 % |
|---|---|---|
| ff_95C_1v71 | 0 (61) | 51.3 to 59.1 |
| ff_n40C_1v89 | 0 (61) | 56.5 to 67.4 |
| ss_95C_1v71_rclow | 0 (61) | 59.4 to 65.5 |
| tt_27C_1v80 | 1 (70) | 63.2 to 74.9 |
| ff_n40C_1v89_rchigh | 2 (81) | 73.2 to 87.9 |
| ss_95C_1v71 | 2 (81) | 76.1 to 83.8 |
| ss_n40C_1v71 | 3 (90) | 88.8 to 98.6 |

The windows of ff_95C_1v71 and ss_95C_1v71_rclow do not overlap, so no band 0 can hold both. At ss, 95 C with low R and C, band 0 is bounded by its top (667.0 MHz at 1.35 V, 6.7 % above 625 MHz), and the ring's frequency there grows only with about the square root of its current. Lowering band 0 by 3 % alone (a base leg of 59 units and legs of 11 and 22, which keep bands 1 and 2) was predicted at 5.2 % for ff_95C_1v71 and 4.7 % for ss_95C_1v71_rclow. The band legs add, so band 3 is band 1 plus band 2 less band 0, and it reaches the 88.8 units of the slow cold corner only if band 0 lies well below the others.

## Band plan tried

In this plan band 0 serves the fast hot corner alone, and band 1 takes the typical, fast cold and slow hot low-RC corners. The reference diode would have 54 units, and the legs 49 (base), 10 (band0) and 25 (band1).

| Band | Units | Against the reference | In first-cut units | Corners |
|---|---|---|---|---|
| 0 | 49 | 0.91 | 53.5 | ff_95C_1v71 |
| 1 | 59 | 1.09 | 64.5 | tt_27C_1v80, ff_n40C_1v89, ss_95C_1v71_rclow |
| 2 | 74 | 1.37 | 80.9 | ss_95C_1v71, ff_n40C_1v89_rchigh |
| 3 | 84 | 1.56 | 91.8 | ss_n40C_1v71 |

The steps would be 20 %, 25 % and 14 % rather than about 15 % each. Band 1 is the tightest, since the typical corner needs at least 63.2 units and the slow hot low-RC corner at most 65.5. The band search (at vmid, upward from band 0, the nearer of the last two) picks the bands of this table at all seven corners, from the bench's frequencies at 0.9 V.

## Attempts

Attempt 1 is the band plan above (M7 59 to 54, M8 61 to 49, M10 9 to 10, M12 20 to 25 units). It was run on the vco bench at all seven corners, the crossed ones with benches/crossed.toml and the locked ones with signoff/hilock.toml, and every run met vco_band with osc_all at 1.

| Corner | Band | 0.35 V | 1.35 V | Coverage | Before |
|---|---|---|---|---|---|
| ff_95C_1v71 | 0 | 541.6 MHz | 680.9 MHz | 8.95 % | 2.59 % (band 0) |
| ss_n40C_1v71 | 3 | 562.3 MHz | 669.1 MHz | 7.05 % | 5.85 % (band 3) |
| ss_95C_1v71_rclow | 1 | 585.5 MHz | 686.5 MHz | 6.32 % | 6.73 % (band 0) |
| ff_n40C_1v89_rchigh | 2 | 543.3 MHz | 717.7 MHz | 13.08 % | 12.86 % (band 2) |
| tt_27C_1v80 | 1 | 521.9 MHz | 666.0 MHz | 6.56 % | 10.06 % (band 1) |
| ss_95C_1v71 | 2 | 575.1 MHz | 680.0 MHz | 7.99 % | 7.78 % (band 2) |
| ff_n40C_1v89 | 1 | 565.8 MHz | 741.8 MHz | 9.47 % | 13.04 % (band 0) |

The typical and fast cold corners lose cover because band 1 must also hold the slow hot low-RC corner. Keeping every corner at its old cover was possible in the fitted model only with the fixed unit (M4) narrowed from 2 to 1.7 um and the control resistor (R1) shortened from 39 to 33 um, which stretch every band but raise Kvco to about 191 MHz/V at the typical corner and 243 MHz/V at the fast cold corner, well above the 190 MHz/V for which the loop was sized.

## Kvco and lock point

| Corner | Band | vctrl at 625 MHz | Kvco there | Ring current | Before |
|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | 1.063 V | 148 MHz/V | 1.17 mA | band 1, 0.777 V, 155 MHz/V |
| ss_95C_1v71 | 2 | 0.798 V | 112 MHz/V | 1.02 mA | band 2, 0.786 V, 112 MHz/V |
| ff_n40C_1v89 | 1 | 0.718 V | 182 MHz/V | 1.33 mA | band 0, 0.894 V, 180 MHz/V |
| ff_95C_1v71 | 0 | 0.929 V | 143 MHz/V | 1.25 mA | band 0, 0.457 V, 151 MHz/V |
| ss_n40C_1v71 | 3 | 0.963 V | 118 MHz/V | 1.03 mA | band 3, 1.028 V, 119 MHz/V |
| ss_95C_1v71_rclow | 1 | 0.719 V | 108 MHz/V | 1.20 mA | band 0, 0.915 V, 107 MHz/V |
| ff_n40C_1v89_rchigh | 2 | 0.842 V | 184 MHz/V | 1.10 mA | band 2, 0.833 V, 184 MHz/V |

The ring's largest current (band 3 at vdd) rose by at most 0.5 %.

## Why the plan was not kept

The lane bench at ff_n40C_1v89 with this plan (signoff sim, extracted decision pair, run stopped after the model) measured band 0 at 577.7 MHz and band 1 at 686.4 MHz at vmid with the lane's loads. The band search keeps the nearer of the two, so the logic chose band 0 and the model settled at vctrl 1.234 V, 0.12 V from the top of the range over which the pumps hold their current. Band 0 then covers almost nothing above 625 MHz at that corner. The vco bench's 0.9 V points had picked band 1, but vmid is 0.948 V there and the lane loads the ring more. The ring was left as it was, since a lock that close to the rail is worse than a crossed corner's thin cover below 625 MHz.

The other ways are ruled out by the band windows above. Band 0 lowered alone was predicted at 4.7 % for ss, 95 C, 1.71 V with low R and C. Stretching every band (M4 and R1) raises Kvco above the 190 MHz/V for which the loop was sized. A fifth band would need a new band code in the logic, the model and the training. The item stays open with band 0 at 2.6 % at ff, 95 C, 1.71 V with low R and C.
