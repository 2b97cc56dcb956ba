# Ring temperature attempts

The ring's frequency at the 27 C lock point's vctrl must stay within 3 % of its 27 C value at -40 C and at 95 C (row ring_temperature). On the eight-band ring it moved by 7.13, 6.48 and 6.91 % at tt_27C_1v80, ss_95C_1v71 and ff_n40C_1v89, faster hot. Attempt 1, an n-diffusion R1, is recorded in the note "Ring frequency over temperature", so the attempts here are numbered from 2.

## Why the ring runs fast when hot

The operating point of the cell with the bias block, vctrl held at the tt lock point (0.761 V, band 3), shows where the reference current comes from. M7 carries the sum of the control current (through M3) and the fixed unit (M4), mirrored by M5 and M6.

| Current at tt_27C_1v80 | -40 C | 27 C | 95 C |
|---|---|---|---|
| Control current, M3 | 6.8 uA | 9.7 uA | 12.3 uA |
| Fixed unit, M4 | 50.0 uA | 49.1 uA | 47.9 uA |
| Reference, M7 | 55.9 uA | 58.4 uA | 60.2 uA |

At the lock point the reference moves 17 uA/V with vctrl against a Kvco of 146 MHz/V, so the frequency goes roughly as the reference current to the power 0.8. The current alone then accounts for -3.4 % at -40 C and +2.5 % at 95 C of the measured -7.1 % and +5.3 %. The stages add the rest at a fixed current. To hold the frequency, the reference must rise to about 61.3 uA at -40 C and fall to about 56.5 uA at 95 C, a slope of about -0.06 %/C where it had +0.06 %/C.

## Attempt 2: a threshold current in place of part of the fixed unit (kept)

Four devices were added to cells/vco.sch, and the fixed unit M4 was narrowed from 2 um to 1.45 um (about 35 uA).

| Device | W by L | Role |
|---|---|---|
| M90, nfet_01v8 | 1 by 4 um, gate on vbn | sinks about 4 uA from follow_gate |
| M91, pfet_01v8_lvt | 20 by 1 um | source on vdd, gate on the node threshold, so its Vsg (about 0.5 V) sits in weak inversion |
| R6, res_generic_nd | 0.5 by 158 um | from vdd to threshold, carries the Vsg of M91 |
| M92, pfet_01v8_lvt | 20 by 0.5 um, well on its source | passes the current of R6 into nref |

M91 and M92 form a loop that holds the Vsg of M91 across R6, and the current of R6 flows through M92 into the reference diode M7 beside the current from M6. The Vsg of M91 falls by about 1.7 mV/C and the n-diffusion rises by 0.14 %/C, so the current falls by about 0.45 to 0.55 %/C, from 18.9 uA at -40 C to 14.0 uA at 27 C and 9.8 uA at 95 C (tt). The loop has no zero-current state, because M90 always pulls follow_gate low and that turns M92 on. The current is set by the Vsg across a resistor, so a step in vdd moves the threshold node with it and the current stays put.

At the tt lock point the reference is now 60.8, 58.4 and 56.4 uA at -40, 27 and 95 C. The sum at 27 C is unchanged, so the lock point and Kvco stay where they were.

The figures below come from the vco bench on the schematic, run one corner at a time as `signoff sim signoff/hilock.toml vco --corner tt_27C_1v80 --out build/sim/a2_tt`, with signoff/hilock_crossed.toml at the crossed corners. The figures before the change, from the note "Eight bands and the rate bit", are in parentheses.

| Corner | temp_dev_pct | At -40 C, at 95 C | kvco_mhz_per_v | cover_pct | cover_1g0625_pct | supply_kvco_ratio | start_ns |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.46 (7.13) | 622.2, 625.4 MHz | 148.6 (146.1) | 9.23 (9.10) | 9.01 (8.70) | 1.07 (1.43) | 11.31 (12.21) |
| ss_95C_1v71 | 0.91 (6.48) | 619.3, 624.7 MHz | 100.4 (99.3) | 6.69 (7.48) | 9.24 (8.80) | 3.38 (3.93) | 13.44 (13.01) |
| ff_n40C_1v89 | 0.94 (6.91) | 619.2, 628.3 MHz | 165.8 (165.1) | 10.99 (9.16) | 12.77 (10.83) | 0.49 (0.75) | 10.63 (10.07) |
| ss_n40C_1v71 | 0.90 (6.49) | 619.4, 624.8 MHz | 96.9 (109.8) | 5.99 (6.24) | 7.54 (8.66) | 5.32 (5.19) | 12.38 (13.26) |
| ff_95C_1v71 | 2.10 (7.61) | 611.9, 633.6 MHz | 147.6 (127.7) | 10.53 (7.57) | 11.23 (10.89) | 0.79 (1.18) | 10.06 (9.65) |
| ss_95C_1v71_rclow | 1.13 (6.41) | 617.9, 624.6 MHz | 101.6 (98.7) | 7.19 (7.25) | 7.83 (8.70) | 3.23 (3.86) | 10.69 (10.17) |
| ff_n40C_1v89_rchigh | 0.72 (7.24) | 620.5, 628.3 MHz | 165.0 (165.3) | 12.52 (10.25) | 11.66 (12.11) | 0.64 (0.91) | 16.84 (16.84) |

The ring runs at every corner (osc_all = 1). ring_temperature is met at the three locked corners, and every crossed corner keeps its bands and its start. The ring is still on vdd, so ring_supply_sensitivity is missed as before.

Note that the threshold current follows the process. It is 17.6 uA at ss_95C_1v71 and 10.7 uA at ff_n40C_1v89 (27 C, at each corner's lock point), so the slow corners gain current and the fast corners lose it. The band search absorbs this. At ss_n40C_1v71 the ring now locks in band 5 instead of band 7, with a lower Kvco (96.9 MHz/V), and its supply figure is slightly worse relative to that Kvco. At ff_95C_1v71 it locks in band 1 instead of band 0.

The scan at tt read band 1 at vdd as 482 MHz. That point is a scan artifact, not the new current. A separate deck that steps vctrl from 0 V to vdd in band 1 settles to 638 MHz within 10 ns, like the ring before the change (636 MHz), and the reference current at that point is the same on both rings (76 uA). The ring before the change shows the same kind of low point at rate 1, band 7.

### The model's temperature track

The model bench measures the ring at -40 C and 95 C itself and ramps a trained part across the range. With attempt 2 it gives the following, run one corner at a time as `signoff sim signoff/hilock.toml model --corner tt_27C_1v80 --out build/sim/m2_tt` with the block measurements on the schematic.

| Corner | Frequency at -40 C and at 95 C, against the corner's own temperature | track_vctrl_min_v | track_vctrl_max_v |
|---|---|---|---|
| tt_27C_1v80 | 0.9946, 0.9994 | 0.756 | 0.786 |
| ss_95C_1v71 | 0.9915, 1.0000 | 0.894 | 0.951 |
| ff_n40C_1v89 | 1.0000, 1.0168 | 0.867 | 0.944 |

Both track rows are met. Before the change the ring ended at 0.210 V and reached 1.488 V at tt_27C_1v80, at ss_95C_1v71 it ended at 0.339 V and reached 1.523 V, and at ff_n40C_1v89 it reached 1.436 V.

### Moving the compensation onto another ring

The compensation is M90, M91, M92 and R6, with M4 narrowed to carry the rest of the fixed current. It works by the current that it adds to the reference diode, so you can move it unchanged onto a ring whose stages or buffers differ. On a regulated ring the stages' own coefficient and the control current's coefficient differ from this ring's. You must size R6 and M4 again from that ring's reference current at -40, 27 and 95 C, keeping the 27 C sum.

## Attempt 3

Not made, because attempt 2 met the row at every locked corner.
