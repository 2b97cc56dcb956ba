# Regulated ring not adopted

The lane keeps the ring on vdd. A regulated ring with its own supply derived from vbg was drawn and measured on its schematic, but it does not fit the loop, and it is not used. The figures below were measured on that schematic.

| Corner | Kvco at the lock point | Frequency move after a supply step, against Kvco |
|---|---|---|
| tt_27C_1v80 | 183 MHz/V | 0.15 |
| ss_95C_1v71 | 100 MHz/V | 0.64 |
| ff_n40C_1v89 | 228 MHz/V | 0.04 |

The loop was sized for a lock-point Kvco of about 105 to 190 MHz/V. With the regulated ring the model's jitter-transfer bandwidth at tt_27C_1v80 rose to 3.82 MHz, so the locked jitter-transfer row failed at tt_27C_1v80 and ff_n40C_1v89. The regulator also missed the supply row at ss_95C_1v71 (0.64 against 0.08), and at tt_27C_1v80 the ring's frequency moved by -10.9 % and +6.9 % over the temperature range. The ring on vdd keeps its old Kvco and misses the supply and temperature rows by the amounts given in the vco-eight-bands note.

The notes on the regulator, the ring's temperature, its bands and its start-up that came with that design (vco-regulator, vco-temperature, vco-bands and vco-start-up) describe the regulated ring. The ring on vdd is described in vco-eight-bands and vco-start-up-detector, and the regulator's planted fault was removed because it no longer applies to this cell.
