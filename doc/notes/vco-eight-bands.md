# Eight bands and the rate bit

The ring stays on vdd with the first lane's control path (R1, the native follower, the fixed unit M4 and the starve devices unchanged). The band and the rate reach the ring only through the starve bias. The reference diode M7 sets the unit current, and the band legs behind their own NMOS switches add to the base leg M8 in the starve bias diode M13. Every device is a count of the same nfet_01v8 unit (W = 1 um, L = 1 um), and the counts are twice those of the first plan so that every leg is a whole number of units.

| Device | Units | Switched by |
|---|---|---|
| M7, reference diode | 118 | always on |
| M89, rate diode | 21 | rate (M88) |
| M8, base leg | 104 | always on |
| M10, band0 leg | 13 | band0 (M9) |
| M12, band1 leg | 26 | band1 (M11) |
| M87, band2 leg | 52 | band2 (M86) |

## Band plan

Each band adds 13 units, so the starve current is monotonic in the code band2..band0 and rises from 0.88 to 1.65 times the reference. Steps fall from 12.5 % to 6.7 %. The column "against 59 units" gives each band in the units of the band windows of the vco-band0-fast-hot note, which give for each corner the leg units that cover 625 MHz +-5 % over vctrl 0.35 to 1.35 V.

| Band | Leg units | Against the reference | Against 59 units |
|---|---|---|---|
| 0 | 104 | 0.881 | 52.0 |
| 1 | 117 | 0.992 | 58.5 |
| 2 | 130 | 1.102 | 65.0 |
| 3 | 143 | 1.212 | 71.5 |
| 4 | 156 | 1.322 | 78.0 |
| 5 | 169 | 1.432 | 84.5 |
| 6 | 182 | 1.542 | 91.0 |
| 7 | 195 | 1.653 | 97.5 |

| Corner | Window (against 59 units) | Bands inside |
|---|---|---|
| ff_95C_1v71 | 51.3 to 59.1 | 0, 1 |
| ff_n40C_1v89 | 56.5 to 67.4 | 1, 2 |
| ss_95C_1v71_rclow | 59.4 to 65.5 | 2 |
| tt_27C_1v80 | 63.2 to 74.9 | 2, 3 |
| ff_n40C_1v89_rchigh | 73.2 to 87.9 | 4, 5 |
| ss_95C_1v71 | 76.1 to 83.8 | 4 |
| ss_n40C_1v71 | 88.8 to 98.6 | 6, 7 |

The windows were found without the start-up detector, which slows the ring by about 7 % at tt_27C_1v80 (see the vco-start-up-detector note). The ring therefore needs more current for the same frequency, so the windows move up. At ss_95C_1v71 the bench found band 5 best rather than band 4, and at the other corners the band it found lies inside the window. Every corner still has a band with more than 5 % of cover.

## Rate bit

With rate asserted, M88 connects the 21 units of M89 in parallel with the reference diode. Every leg then carries 118 / 139 = 0.849 of its current, and the ring runs at about 0.85 of its frequency. The slow corners gain less than linearly from current, and there the band search simply picks a band one lower for 531.25 MHz.

## Results

The table was measured before the ring's temperature compensation. The figures of the ring as it is now are in the design note on the ring's temperature attempts.

The vco bench on the schematic, with signoff/hilock.toml at the locked corners and signoff/hilock_crossed.toml at the crossed ones. The 625 MHz figures are for rate 0, and cover_1g0625_pct is the cover of the best band about 531.25 MHz with rate 1.

| Corner | cover_pct | band_625 | vctrl_625_v | kvco_mhz_per_v | cover_1g0625_pct | band_531 | osc_all | start_ns | supply_kvco_ratio | temp_dev_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 9.10 | 3 | 0.761 | 146.1 | 8.70 | 2 | 1 | 12.21 | 1.43 | 7.13 | 212.9 |
| ss_95C_1v71 | 7.48 | 5 | 0.830 | 99.3 | 8.80 | 4 | 1 | 13.01 | 3.93 | 6.48 | 198.7 |
| ff_n40C_1v89 | 9.16 | 1 | 1.001 | 165.1 | 10.83 | 1 | 1 | 10.07 | 0.75 | 6.91 | 359.6 |
| ss_n40C_1v71 | 6.24 | 7 | 0.976 | 109.8 | 8.66 | 6 | 1 | 13.26 | 5.19 | 6.49 | 180.1 |
| ff_95C_1v71 | 7.57 | 0 | 0.960 | 127.7 | 10.89 | 0 | 1 | 9.65 | 1.18 | 7.61 | 118.4 |
| ss_95C_1v71_rclow | 7.25 | 2 | 0.802 | 98.7 | 8.70 | 1 | 1 | 10.17 | 3.86 | 6.41 | 119.4 |
| ff_n40C_1v89_rchigh | 10.25 | 4 | 0.963 | 165.3 | 12.11 | 4 | 1 | 16.84 | 0.91 | 7.24 | 208.2 |

Every corner meets vco_band, vco_band_1g0625, vco_running and ring_start. The ring on vdd is neither regulated nor compensated, so ring_supply_sensitivity (at most 0.08) and ring_temperature (at most 3 %) are missed at every corner.

Note that the lock-point Kvco at ss_95C_1v71 (99.3 MHz/V) and ss_95C_1v71_rclow (98.7 MHz/V) lies below the 105 MHz/V of the loop's range. On the first lane's ring, ss_95C_1v71 locked at 112 MHz/V in band 2. The lower figure comes from the detector's frequency cost and the higher band, and the jitter-transfer rows at ss_95C_1v71 must be checked with the model before this ring is taken.
