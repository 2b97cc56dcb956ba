# Decision pair layout

The decision pair is drawn by one Magic script, layout/dec_pair.tcl, which `make layout` runs in batch to write build/layout/dec_pair.gds. Every device comes from the kit's own generators in sky130A.tcl (nfet_01v8, res_high_po_1p41, res_high_po_2p85, cap_mim_m3_1), and the wires are painted as boxes at coordinates that the script computes. One latch is drawn once as a subcell and placed eight times. `make layout-png` draws doc/img/dec_pair_layout.png.

![Decision pair layout](../img/dec_pair_layout.png)

The block is 114.0 um wide and 27.1 um tall (3089 um2).

## Floorplan

The block is one row of nine columns. The buffer column sits in the middle, the four latches of phase 1 lie to its right, and those of phase 0 are the same latch mirrored to its left. Each phase runs from its master beside the buffer outwards, so the data inputs cross the buffer column between the two masters and the outputs leave at the two outer edges.

| Column | x (um) | Width (um) | Contents |
|---|---|---|---|
| out0, retime0, decide0, master0 | 0 to 44 | 11 each | latches of phase 0, mirrored |
| buffer | 44 to 70 | 26 | clock buffer, its three tails, vbn MIM |
| master1, decide1, retime1, out1 | 70 to 114 | 11 each | latches of phase 1 |

A latch column holds, from the bottom up: the vss rail on the substrate ring, the tail (eight fingers of 2 by 0.5 um with a dummy finger at each end), the clock pair, the track pair, the hold pair, and the two load resistors between two dummies in their own guard ring, under the vdd rail. The input enters on the left at the track pair's gates, and the outputs leave on the right at the same two heights, so that neighbouring columns join by abutment. The buffer column has its three tails of eight in the same row as the latch tails, its clock pair at the height of the latch clock pairs, R2 and R3 with two dummies above it, R1 with two dummies above those, and the 15 by 15 um MIM over the resistors.

| Port | Layer | Place |
|---|---|---|
| dp, dn | met2 | across the buffer column at y = 11.175 and 9.285 um |
| ckp, ckn | met3 | bottom edge at x = 53.7 and 60.3 um |
| d0p, d0n | met2 | left edge at y = 11.175 and 9.285 um |
| d1p, d1n | met2 | right edge at y = 11.175 and 9.285 um |
| vbn | met2 | line along the tail row, y = 3.675 um |
| vdd | met1 | top rail |
| vss | met1 | bottom rail; the only net that taps the substrate |

## Matching

Every differential pair has ten fingers of L = 0.15 um in the order D A A B B B B A A D, each device split into four fingers of W/4, so that both devices share one centroid and the sources lie at both ends. The dummies at the ends have their gates and both diffusions on the pair's source, so LVS drops them. The A gates are contacted above the fingers and the B gates below, and neighbouring contacts of one gate are merged in poly. The fingers are single-finger generator cells placed at the generator's own 0.48 um pitch, with the drain contact moved to 0.165 um from the gate so that the contacts of neighbouring fingers coincide. The drains of the hold and track pairs sit at the same x, so they join by straight met1 strips, and the two outputs run across the hold pair on met2.

The two loads of each latch are side by side in one generator array of four, same orientation, with a dummy at each end tied to vss at both heads. The schematic's L = 3.2 um is the body between the heads. The kit's model adds about 220 ohm of heads and contacts to the 780 ohm body, so each load is 1.0 kohm as drawn (1015 ohm at the typical corner). On the buffer's 2.85 um poly the heads add about 115 ohm, within R1's 257 ohm and R2's and R3's 348 ohm. The extraction gives the body's L, which matches the schematic exactly.

All tails sit in one row along the bottom edge, with the vbn line on met2 above them and the MIM's top plate dropping onto that line beside the buffer's tails. The extracted capacitance of mirrored nets agrees between the phases to the last digit (master0n and master1n 11.08 fF, d0n and d1n 9.60 fF).

## Clock tree

Each half of the block has two met4 lines, 0.5 um wide, along the latch clock pairs: a low line at y = 4.585 um and a high line at y = 7.475 um. On the left the low line is clkn and the high line clkp; on the right they are exchanged. The lines cross at the buffer, where each of them drops onto its own end of the buffer's output node. The low lines are 54.05 um long on both sides and the high lines 58.75 um, so phase 0 and phase 1 see the same wire. Each latch has two met3 stubs, one from its track clock gate and one from its hold clock gate, and a via3 picks the line: the master and the retimer take track on the low line, the decider and the output latch take track on the high line. Within a phase the four taps are spread along the line, so the outer latches see a few um more wire than the masters.

The extracted wiring capacitance of clkp is 34.8 fF and of clkn 34.5 fF. Of that, 12.0 fF is to vss, 9.6 fF is between clkp and clkn, and the rest couples to the latch tails, vbn and the buffer's tail. The schematic's estimate was 20 fF to vss on each side, so the drawn buffer sees a smaller load to ground but a larger differential one (about 31 fF a side with the coupling counted twice).

## Sign-off

You check the drawn block with signoff/hilock_dec.toml. `signoff extract signoff/hilock_dec.toml dec_pair` writes build/extracted/dec_pair.spice in seconds, and `signoff run signoff/hilock_dec.toml --only drc,lvs,pex,faults` runs DRC in Magic's full rules and the kit's KLayout deck, LVS, the capacitance extraction and the planted slip.

| Check | Result |
|---|---|
| drc | no error in either deck |
| lvs | match; 400 devices extracted, dummies dropped |
| pex | capacitance only |
| faults | tests/faults/dec_pair_missing_via.patch caught by lvs |

signoff/hilock.toml gives dec_pair its layout with `parasitics = "c"`, so every bench that uses the decision pair simulates the extracted netlist. The estimated clock wire loads C1 and C2 are gone from the schematic. The dec bench at the typical corner gives nearly the schematic's figures:

| Figure (tt_27C_1v80) | Schematic with 20 fF loads | Extracted layout |
|---|---|---|
| errors_center | 0 | 0 |
| window_ps | 787.5 (0.984 UI) | 775 (0.969 UI) |
| window_center_ps | -30 | -40 |
| window_small_ps | 761.7 | 750 |
| idd_ma | 4.17 | 4.20 |
| swing_mv | 795 | 813 |

Note that the extracted netlist is slow to simulate. It holds every finger as its own device (376 transistors, 70 of them shorted dummies, against 75 in the schematic) and 379 capacitors, and the dec bench at the typical corner ran for about 45 minutes against about 12 on the schematic. That overruns the bench's default 30 minute time-out, so the run above was made with `patience = 4`.

## Failures met

- The first extraction found no port labels. A label must sit on a shape of the top cell, and all the port wires were in subcells. Each port now gets a short piece of its own wire in the top cell under its label.
- LVS found ckn joined to the buffer's tail node. The buffer's ckn contact stack landed its met1 on the tail bar, which in the buffer runs the whole width of the three tails. ckn now rises in li past the bar before it turns down in met3.
- KLayout and Magic flagged the vbn drop in met3 within 1.2 um of the MIM's bottom plate (capm.2b, capm.11). The drop now leaves the top plate through a met4 tab and runs 1.77 um clear of the plate.
- An li notch of 0.085 um (li.1) was left where the ckn riser met the end of the B gate track. The riser now starts at the bottom of the track.
- The buffer's vbn contact stacks put their met1 0.115 um from the outer vss strips of the tails (met1.2). The stacks moved above the gate strap, on an li riser.
- After that move, LVS found all 24 gates of the buffer's tails off vbn. The stacks' met2 pads ended 5 nm short of the vbn line. They now overlap it.
- In the unflattened latch, Magic reported a contact that partially overlapped one of the generator's subcells, where an mcon had been painted over a resistor head that already had its own. The resistor heads now take only via1 and via2.
