# Decision pair: supply rails above the kit's current density

The decision pair's vdd and vss rails were single met1 lines, 0.6 um (vdd) and 0.61 um (vss) wide, each with one pin in the middle of the buffer column. Every latch takes its tail current from vdd through its two loads and returns it to vss through its tail, and the buffer does the same through R1 and its tail of twelve fingers. At ff_n40C_1v89 the extracted pair draws 4.63 mA, of which each latch takes 0.419 mA and the buffer 1.28 mA. Fed from the middle pin, the vss segment between the pin and the next vss strip of the buffer's tail carries four latches and five twelfths of the buffer (2.21 mA, 3.6 mA/um), and the vdd segment beside R1's strap carries four latches (1.68 mA, 2.8 mA/um, right at the limit). The PDK's technology LEF allows an average of 2.8 mA/um in met1 and met2 and 0.29 mA in one via1, at 90 C.

## Fix

Each rail now has a met2 strap 1.7 um wide along the whole block, from y = 0 to 1.7 um for vss and from 33.9 to 35.6 um for vdd. A row of via1 at a pitch of 0.5 um joins each strap to its met1 rail (228 vias on vdd and 226 on vss). Nothing else in the block uses met2 at those heights, so the block keeps its size of 114.0 by 35.6 um. The first row of vss vias put a via1 against the via1 of the MIM's vss drop, and KLayout read the two cuts as one 0.30 um long (via.1a_b), so the row leaves out the two vias within 0.4 um of that drop. Each rail has three pins on met2:

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| vdd | met2 | 0.3, 57.0 and 113.7 | 34.75 |
| vss | met2 | 0.3, 57.0 and 113.7 | 0.85 |

A simple bound covers the worst way to feed a rail. If the whole 4.63 mA enters at one end and stays in the strap, the strap carries 4.63 / 1.7 = 2.72 mA/um, which is within the limit before any current moves down to met1.

For the other cases the current in each segment was computed with a resistive model of both layers along the block (0.125 ohm/sq in met1 and met2, 4.5 ohm a via1), in which every latch and the buffer draw their currents at their own taps: the loads' and R1's met1 straps on vdd, and the tails' vss strips on vss. The table gives the highest density in any segment of each layer and the highest current in any via1, at ff_n40C_1v89.

| Pins fed | vdd met1 (mA/um) | vdd met2 (mA/um) | vss met1 (mA/um) | vss met2 (mA/um) | Via1, highest (uA) |
|---|---|---|---|---|---|
| all three | 0.54 | 0.66 | 0.50 | 0.67 | 117 |
| both ends | 0.97 | 1.30 | 0.97 | 1.30 | 96 |
| middle only | 0.89 | 1.27 | 0.88 | 1.28 | 161 |
| one end only | 1.97 | 2.61 | 1.97 | 2.61 | 184 |

Every case is within 2.8 mA/um and 0.29 mA a via, so you can connect each rail at either end, in the middle, or at all three pins. Note that the kit's limits hold at 90 C, while these densities are for the fast corner at -40 C, which draws the most current. The pair draws less when hot (4.04 mA at ss_95C_1v71).

## Figures and commands

The supply current is the dec bench's idd_ma on the extracted pair, at the window centre with 0.8 Vppd of data:

| Corner | idd_ma (mA) |
|---|---|
| tt_27C_1v80 | 4.47 |
| ss_95C_1v71 | 4.04 |
| ff_n40C_1v89 | 4.63 |

The split between the latches and the buffer comes from the tail currents. A copy of benches/dec.sp that prints each tail's voltage and current ran one transient of 150 bits at ff_n40C_1v89 through `signoff sim`, which gave 0.419 mA in each latch (3.35 mA for the eight) and left the rest to the buffer.

The straps add 15 fF to vss and 13 fF to vdd in the extraction and at most 0.7 fF to any signal net (vbn). `signoff run signoff/hilock_dec.toml -j 1` signs the block off with the straps: no DRC error in either deck, LVS matches, decision_window is 0.969, 0.969 and 0.977 UI at tt, ss and ff, and the planted slip (tests/faults/dec_pair_missing_via.patch) still applies unchanged and is still caught by LVS.
