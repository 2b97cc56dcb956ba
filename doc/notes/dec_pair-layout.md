# Decision pair layout

The decision pair is drawn by one Magic script, layout/dec_pair.tcl, which `make layout` runs in batch to write build/layout/dec_pair.gds. Every device comes from the kit's own generators in sky130A.tcl (nfet_01v8, res_high_po_1p41, res_high_po_2p85, cap_mim_m3_1), and the wires are painted as boxes at coordinates that the script computes. One latch is drawn once as a subcell and placed eight times. `make layout-png` draws doc/img/dec_pair_layout.png.

![Decision pair layout](../img/dec_pair_layout.png)

The block is 114.0 um wide and 35.6 um tall (4058 um2).

## Floorplan

The block is one row of nine columns. The buffer column sits in the middle, the four latches of phase 1 lie to its right, and those of phase 0 are the same latch mirrored to its left. Each phase runs from its master beside the buffer outwards, so the data inputs cross the buffer column between the two masters and the outputs leave at the two outer edges.

| Column | x (um) | Width (um) | Contents |
|---|---|---|---|
| out0, retime0, decide0, master0 | 0 to 44 | 11 each | latches of phase 0, mirrored |
| buffer | 44 to 70 | 26 | clock buffer, its tail, vbn MIM |
| master1, decide1, retime1, out1 | 70 to 114 | 11 each | latches of phase 1 |

A latch column holds, from the bottom up: the vss rail on the substrate ring, the tail (four fingers of 4 by 0.5 um with dummy poly at each end), the clock pair, the track pair, the hold pair, and the two load resistors between two dummies in their own guard ring, under the vdd rail. The input enters on the left at the track pair's gates, and the outputs leave on the right at the same two heights, so that neighbouring columns join by abutment. The buffer column has its tail of twelve fingers in the same row as the latch tails, its clock pair at the height of the latch clock pairs, R2 and R3 with two dummies above it, R1 with two dummies above those, and the 15 by 15 um MIM over the resistors.

| Port | Layer | Place |
|---|---|---|
| dp, dn | met2 | across the buffer column at y = 16.175 and 13.285 um |
| ckp, ckn | met3 | bottom edge at x = 53.7 and 60.3 um |
| d0p, d0n | met2 | left edge at y = 16.175 and 13.285 um |
| d1p, d1n | met2 | right edge at y = 16.175 and 13.285 um |
| vbn | met2 | line along the tail row, y = 5.675 um |
| vdd | met2 | strap over the top rail, pins at x = 0.3, 57.0 and 113.7 um |
| vss | met2 | strap over the bottom rail, pins at x = 0.3, 57.0 and 113.7 um; the only net that taps the substrate |

## Matching

Every differential pair has four fingers of L = 0.15 um, two of W/2 for each device, in the order A B B A, so both devices share one centroid. The four fingers lie in two diffusions, A B and B A, with dummy poly at both ends and in the break between them. Each finger has its drain at the end of its diffusion and shares its source with its neighbour, so A and B see the same diffusion edges and the same drain area. One diffusion A B B A would have put both A drains at the ends and a single shared B drain in the middle, which halves B's drain junction and puts A and B at different distances from the diffusion edge. The price is drain area, since every output node now carries about 5.6 um2 of drain junction against 3.0 um2 with the former shared drains.

The fingers are single-finger generator cells, placed at the generator's own 0.48 um pitch within a diffusion, with the drain contact moved to 0.165 um from the gate so that the source contacts of neighbouring fingers coincide. The dummy poly is 0.15 um wide and lies 0.54 um from the outer gates, because it must keep 0.075 um from the diffusion. The three stripes hang from a poly bar below the pair, which is tied to the pair's source, so the extraction finds no dummy device. The A gates are contacted above the fingers and the B gates below, where an li strap joins them across the middle stripe. The drains of the hold and track pairs sit at the same x, so they join by straight met1 strips, and the two outputs run across the hold pair on met2.

Each tail has four fingers of 4 by 0.5 um, and the buffer's has twelve, with a dummy stripe of the gate length at both ends, 0.865 um from the outer gate and tied to vss. The schematic keeps its unit tails (W = 2, L = 0.5, m = 8 and m = 24), which mirror the bias block's unit diode. LVS merges the parallel fingers and compares W = 16 and 48 um on both sides. Because of the narrow-width effect the wider fingers do not carry exactly twice the unit current. A DC operating point of the kit's models, with the dec bench's 50 uA into a unit diode and 0.4 V across the tail, gives these tail currents:

| Corner | 8 fingers of 2 um | 4 fingers of 4 um | Ratio |
|---|---|---|---|
| tt, 27 C | 373 uA | 398 uA | 1.068 |
| ss, 95 C | 369 uA | 396 uA | 1.075 |
| ff, -40 C | 375 uA | 398 uA | 1.061 |

The buffer's twelve fingers against 24 units show the same ratio. The drawn tails therefore carry about 7 % more current than the schematic's, which the dec bench shows as 6 % more supply current and 5 % more swing than on the first drawing. Unit fingers in the tails would keep the exact ratio at a cost of 44 more transistors in the netlist.

The two loads of each latch are side by side in one generator array of four, same orientation, with a dummy at each end tied to vss at both heads. The schematic's L = 3.2 um is the body between the heads. The kit's model adds about 220 ohm of heads and contacts to the 780 ohm body, so each load is 1.0 kohm as drawn (1015 ohm at the typical corner). On the buffer's 2.85 um poly the heads add about 115 ohm, within R1's 257 ohm and R2's and R3's 348 ohm. The extraction gives the body's L, which matches the schematic exactly.

All tails sit in one row along the bottom edge, with the vbn line on met2 above them and the MIM's top plate dropping onto that line beside the buffer's tails. The extracted capacitance of mirrored nets agrees between the phases to the last digit (master0n and master1n 12.20 fF, d0n and d1n 10.92 fF).

## Clock tree

Each half of the block has two met4 lines, 0.5 um wide, along the latch clock pairs: a low line at y = 6.585 um and a high line at y = 11.475 um. On the left the low line is clkn and the high line clkp; on the right they are exchanged. The lines cross at the buffer, where each of them drops onto its own end of the buffer's output node. The low lines are 54.05 um long on both sides and the high lines 58.75 um, so phase 0 and phase 1 see the same wire. Each latch has two met3 stubs, one from its track clock gate and one from its hold clock gate, and a via3 picks the line: the master and the retimer take track on the low line, the decider and the output latch take track on the high line. Within a phase the four taps are spread along the line, so the outer latches see a few um more wire than the masters.

The extracted wiring capacitance of clkp is 33.6 fF and of clkn 33.9 fF. Of that, 12.7 fF (clkp) and 13.2 fF (clkn) is to vss, 9.6 fF is between clkp and clkn, and the rest couples to the latch tails, vbn and the buffer's tail. The schematic's estimate was 20 fF to vss on each side, so the drawn buffer sees a smaller load to ground but a larger differential one (about 32 fF a side with the coupling counted twice).

## Sign-off

You check the drawn block with signoff/hilock_dec.toml. `signoff extract signoff/hilock_dec.toml dec_pair` writes build/extracted/dec_pair.spice in seconds, and `signoff run signoff/hilock_dec.toml --only drc,lvs,pex,faults` runs DRC in Magic's full rules and the kit's KLayout deck, LVS, the capacitance extraction and the planted slip.

| Check | Result |
|---|---|
| drc | no error in either deck |
| lvs | match; 184 devices extracted (144 transistors, none of them dummies), parallel fingers merged |
| pex | capacitance only |
| faults | tests/faults/dec_pair_missing_via.patch caught by lvs |

signoff/hilock.toml gives dec_pair its layout with `parasitics = "c"`, so every bench that uses the decision pair simulates the extracted netlist. The estimated clock wire loads C1 and C2 are gone from the schematic. The dec bench at the typical corner gives the schematic's window, with more supply current from the wider tail fingers:

| Figure (tt_27C_1v80) | Schematic with 20 fF loads | First drawing, one device a finger | Extracted layout |
|---|---|---|---|
| errors_center | 0 | 0 | 0 |
| window_ps | 787.5 (0.984 UI) | 775 (0.969 UI) | 787.5 (0.984 UI) |
| window_center_ps | -30 | -40 | -30 |
| window_small_ps | 761.7 | 750 | 780.7 |
| decision_window_ui | not measured | not measured | 0.976 |
| idd_ma | 4.17 | 4.20 | 4.47 |
| swing_mv | 795 | 813 | 850 |

The first two columns come from the former bench of 39 passes, the last from the present one of 31 passes. The extracted netlist holds 144 transistors and 375 capacitors, against 75 instances in the schematic, and the dec bench at the typical corner runs in about 21 minutes (40 s a pass), within its default time-out of 30 minutes.

## Failures met

- The first extraction found no port labels. A label must sit on a shape of the top cell, and all the port wires were in subcells. Each port now gets a short piece of its own wire in the top cell under its label.
- LVS found ckn joined to the buffer's tail node. The buffer's ckn contact stack landed its met1 on the tail bar, which in the buffer then ran the whole width of its three tails. ckn now rises in li past the bar before it turns down in met3.
- KLayout and Magic flagged the vbn drop in met3 within 1.2 um of the MIM's bottom plate (capm.2b, capm.11). The drop now leaves the top plate through a met4 tab and runs 1.77 um clear of the plate.
- An li notch of 0.085 um (li.1) was left where the ckn riser met the end of the B gate track. The riser now starts at the bottom of the track.
- The buffer's vbn contact stacks put their met1 0.115 um from the outer vss strips of the tails (met1.2). The stacks moved above the gate strap, on an li riser.
- After that move, LVS found all 24 gates of the buffer's tails off vbn. The stacks' met2 pads ended 5 nm short of the vbn line. They overlapped it from then on, and since the buffer's tail became one array of twelve they sit on the strap and the line beyond the ends of the tail bar.
- In the unflattened latch, Magic reported a contact that partially overlapped one of the generator's subcells, where an mcon had been painted over a resistor head that already had its own. The resistor heads now take only via1 and via2.
- The first drawing extracted every finger as its own transistor, 360 of them with 72 shorted dummies, and the dec bench at the typical corner ran for about 45 minutes on it (about 70 s a pass) against about 12 on the schematic. Every bench that uses the decision pair simulates that netlist. The pairs now have two fingers a device with dummy poly in place of dummy fingers, and the tails have fingers of 4 um, which leaves 144 transistors and no dummy device.
