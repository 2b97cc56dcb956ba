# Ring supply rejection attempts

The ring's supply row (ring_supply_sensitivity) allows a move of at most 0.08 of the lock-point Kvco over the first 8 periods after a 50 mV step in 2 ns. At ss_95C_1v71, with Kvco near 100 MHz/V, that is 8 MHz/V, or 0.4 MHz out of 625 MHz. The ring on vdd moves 390 MHz/V there. Attempt 1 is the regulated ring of the notes on the regulated rail and on the regulator not adopted. Attempts 2 and 3 are recorded here. Neither is kept, and the lane's ring is still the one described in the note on its eight bands.

## Where the step enters

A separate deck holds the ring at one point (band 5, vctrl 0.83 V through the bench's 8.2 kohm and 0.5 pF, bias from the bias cell, the bench's loads) and steps vdd by 50 mV in 2 ns at 60 ns, down and then 32 ns later up. It compares the 8 periods after each step with the 8 before, as the vco bench does, and runs 18 s against the bench's 2 to 6 min. For diagnosis only, some devices had their vdd terminal moved to a quiet 1.71 V source. At ss_95C_1v71 the ring ran at 604 MHz in that deck.

| Devices on the quiet rail | Down step | Up step |
|---|---|---|
| none (today's cell) | 349 MHz/V | 367 MHz/V |
| I and Q buffer loads (R2 to R5) | 344 MHz/V | 362 MHz/V |
| control path (M1 drain, M5, M6) | 284 MHz/V | 300 MHz/V |
| stages, their starve bias (M13, M14) and the detector's PMOS stack | 76 MHz/V | 81 MHz/V |
| control path, stages, starve bias and detector stack | 1.1 MHz/V | 8.7 MHz/V |
| the whole cell | -0.6 MHz/V | 6.8 MHz/V |
| the whole cell and the bias cell | 1.2 MHz/V | 1.2 MHz/V |

The stages and their bias carry about 285 MHz/V of the 367, and the control path about 67 MHz/V. The up-step figure with the bias cell on vdd includes a slow move of vbn after the first step, which raised the ring by 1.4 MHz over the following 30 ns. That move alone is about 0.07 of Kvco at ss_95C_1v71, so even a perfect rail for the ring would leave the row near its limit unless M4's gate is filtered from vbn.

The move comes from the stages themselves rather than from their bias currents (see the smaller changes below), and it grows as their rail falls. With the stages and control path on a quiet rail that is itself stepped (band 7, vctrl 0.83 V), the ring moves as follows.

| Quiet rail | Ring | Move per volt of that rail |
|---|---|---|
| 1.71 V | 653 MHz | 450 MHz/V |
| 1.55 V | 574 MHz | 640 MHz/V |
| 1.45 V | 506 MHz | 746 MHz/V |

With only the n-wells of the stages' PMOS devices on the quiet rail, so that their sources step and their wells do not, the move rose to 554 MHz/V at both steps. The wells' body effect therefore already takes out about a third of what the stages would otherwise follow.

The control range shrinks with the rail as well. In band 5 at ss_95C_1v71 the ring's mean slope over vctrl 0.35 to 1.35 V is 94 MHz/V on 1.71 V, 76 MHz/V on 1.62 V and 63 MHz/V on 1.55 V. On 1.46 V, band 7 spans only 492 to 534 MHz (42 MHz/V), and at ff_n40C_1v89 band 0 spans 355 to 422 MHz. Making the starve devices and their bias diodes lvt did not speed band 7 up on 1.46 V (487 to 532 MHz), and lvt switches as well (pfet_01v8_lvt at its minimum L of 0.35 um) slowed it to 444 to 488 MHz.

A regulator therefore has to hold its rail within about 0.6 mV for 13 ns after the step at ss. The ring needs at least about 1.5 V there to reach 625 MHz, which leaves no more than about 0.15 V across a pass device once vdd has fallen to 1.66 V. In that corner a wide lvt PMOS pass at 0.2 V drain-source voltage, in weak inversion, changes its current by 0.3 to 0.4 of itself per volt (L of 2 and 4 um). At 0.5 mA a 50 mV step changes its current by about 9 uA, which moves 36 pF by 3.2 mV in 13 ns. A cascoded pass needs more headroom than the ring can give up.

The same deck tried these smaller changes on the ring on vdd at ss_95C_1v71. The move is the larger of the two steps against the ring's own frequency, because each change moved the frequency as well.

| Change | Move |
|---|---|
| Today's cell | 61 %/V |
| Switch replicas (pfet_01v8 and nfet_01v8 at L=0.15) in series with the starve bias diodes M13, M14 and M15 | 68 %/V |
| lvt cascodes under M14 (gate on vgp) and M6 (gate on pref) | 50 %/V |
| The native follower's drain through about 10 kohm and 10 pF | 60 %/V |
| Starve PMOS devices, M13 and M14 at L=1 with twice the width, reference diode at 150 units | 59 %/V |
| The detector's PMOS stack on the quiet rail | 61 %/V |
| Starve devices twice as wide (lower starve overdrive) | 68 %/V at 727 MHz |

## Attempts

Both attempts were measured with the vco bench on the cell's netlist with the changes below, in copies of signoff/hilock.toml and signoff/hilock_crossed.toml whose schematic path pointed at that netlist, for example `signoff sim build/att2/hilock.toml vco --corner ss_95C_1v71 --out build/sim/a2_ss`. Neither netlist is committed.

| Attempt | Change | Result |
|---|---|---|
| 2 | Ring on vdd with more margin in its stages: every switch of the stages and latches twice as wide (PMOS 4 and 2 um, NMOS 2 and 1 um, L=0.15), and the reference diode M7 cut from 118 to 80 units so that the bands keep their frequency | Missed at every corner. At the locked corners the move falls by 14 % (ss) to 40 % (ff), but the stages still follow vdd. At ss_n40C_1v71 no band reaches 625 MHz any more, and the move rose to 6.39 of Kvco. |
| 3 | Stages, starve bias (M13, M14), control path (M1 drain, M5, M6) and the detector's PMOS stack on vreg. vreg comes from an NMOS pair (W=10 L=1) comparing vbg with 0.83 of vreg (20 and 96 um of res_high_po), with a tail from vbn (two W=2 L=0.5 units). An lvt PMOS diode (W=20 L=1) loads the vbg side and is mirrored 20 times by the pass device. 36 pF of MIM sits on vreg and 9 pF from the pass gate to vdd. The switches' n-wells are on vreg, and M7 is at 80 units. vreg settled at 1.49 to 1.56 V. | Missed. At tt and ff the step moves the ring by 10 to 49 MHz/V, but at ss it is still 81 to 110 MHz/V. The bands are nearly flat on the lower rail (band 5 at ss spans 615 to 637 MHz over 0.35 to 1.35 V), so the band rows fail. Because the loop settles more slowly than the bench's 20 ns per point, the bench measured a negative Kvco and printed no supply ratio. |

Attempt 2, vco bench, schematic netlist. Today's ratio is given for comparison (vco-eight-bands note). Today's ring draws 1.211, 1.066 and 1.442 mA at tt, ss and ff, so attempt 2 draws 1.16 to 1.21 times as much.

| Corner | supply_kvco_ratio (today) | kvco_mhz_per_v | cover_pct | cover_1g0625_pct | start_ns | idd_ma | temp_dev_pct |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1.11 (1.43) | 148.5 | 10.32 | 9.77 | 14.40 | 1.439 | 6.52 |
| ss_95C_1v71 | 3.38 (3.93) | 103.2 | 6.37 | 8.70 | 15.57 | 1.288 | 6.37 |
| ff_n40C_1v89 | 0.447 (0.75) | 169.6 | 11.41 | 12.15 | 12.42 | 1.675 | 6.04 |
| ss_n40C_1v71 | 6.39 (5.19) | 98.8 | -2.43 | -2.26 | 16.82 | 1.293 | 6.41 |
| ff_95C_1v71 | 0.855 (1.18) | 133.9 | 10.41 | 7.49 | 10.68 | 1.554 | 6.04 |
| ss_95C_1v71_rclow | 3.33 (3.86) | 104.0 | 7.31 | 8.09 | 12.25 | 1.473 | 4.96 |
| ff_n40C_1v89_rchigh | 0.609 (0.91) | 172.0 | 11.35 | 9.86 | 16.43 | 1.422 | 7.92 |

Attempt 3, vco bench at the locked corners, schematic netlist. The supply moves are read from the bench's log (8 periods before and after each step), since the bench printed no ratio.

| Corner | Band | cover_pct | cover_1g0625_pct | Move down / up | start_ns | idd_ma | temp_dev_pct |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | 3.56 | 6.21 | 22.4 / 49.4 MHz/V | 9.05 | 1.216 | 7.35 |
| ss_95C_1v71 | 5 | 1.53 | 5.00 | 81.1 / 109.7 MHz/V | 9.20 | 1.116 | 4.20 |
| ff_n40C_1v89 | 0 | 0.08 | 2.26 | -26.2 / 9.7 MHz/V | 8.97 | 1.381 | 9.07 |

The up step follows the down step by 32 ns, before vreg has settled again, so it reads higher than the down step at ss and tt. A first run with the switches' n-wells left on vdd gave 59.5 / 75.1 MHz/V at ss, 11.4 / 41.0 MHz/V at tt and -11.0 / 18.0 MHz/V at ff, with the same flat bands. With the deck above and 400 ns of settling before the step, that first version moved 123 and 57 MHz/V at ss_95C_1v71 (band 7, vctrl 0.83 V) and 57 and 36 MHz/V at tt_27C_1v80 (band 3, vctrl 0.8 V).

## Remaining route

Neither a regulator nor a harder bias fixes this ring at ss_95C_1v71. The stages lose both their speed and their control range below about 1.6 V, and above that the pass device has no room to act as a current source. The row needs a ring whose stages are limited by their starve current on a rail of 1.2 to 1.3 V, with lvt switches and a band plan made for that rail. That would leave at least 0.35 V at ss for a cascoded pass from vdd, together with a filter on M4's gate from vbn. That ring was not drawn.
