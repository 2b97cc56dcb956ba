# Lane floorplan sketch

No block of the lane is drawn yet. This sketch places the blocks so that the wires between them can be given estimated loads, and it will be replaced by the drawn layout. The lane is 430 um wide and 540 um tall (0.23 mm2). The loop filter's C1 (110 plates of cap_mim_m3_1, 30 by 30 um, 200 pF) fills the bottom 290 um as an array of 13 by 9 plate sites, and the circuit blocks sit in four rows above it. The pads enter at the left of the top row, and the bytes leave the deserialiser at the top edge toward the logic.

| Block | x (um) | y (um) | Width (um) | Height (um) |
|---|---|---|---|---|
| lpf C1 | 0 | 0 | 430 | 290 |
| bias | 0 | 295 | 60 | 60 |
| vco | 65 | 295 | 90 | 60 |
| lpf R, C2 and preset switch | 160 | 295 | 40 | 60 |
| cp | 205 | 295 | 50 | 60 |
| pd | 260 | 295 | 40 | 60 |
| reference loop (xconvq, div4, pfd, cp_ref) | 305 | 295 | 125 | 60 |
| dly_line, detector (xdlypd) | 65 | 360 | 160 | 40 |
| ck_replica | 230 | 360 | 30 | 40 |
| cml2cmos, detector clock (xconvpd) | 265 | 360 | 20 | 40 |
| dly_line, decision (xdlydec) | 65 | 405 | 160 | 40 |
| cml2cmos, detector data (xconvd) | 230 | 405 | 20 | 40 |
| cml2cmos, deserialiser clock (xconvck) | 255 | 405 | 20 | 40 |
| rx_term | 0 | 450 | 45 | 90 |
| la | 50 | 450 | 100 | 90 |
| dec_pair | 160 | 450 | 130 | 90 |
| cml2cmos, data (xconv0, xconv1) | 295 | 450 | 25 | 90 |
| deser | 325 | 450 | 105 | 90 |

The block sizes are estimates from the device counts and the MIM decoupling inside each block. The vco sits next to the filter so that vctrl stays short, and both delay lines start beside the ring's I buffer. The detector's data converter sits under the amplifier's output and the deserialiser's clock converter at the decision line's output, so that the long runs are CMOS signals rather than CML ones.

## Wire loads

Every net between the blocks is routed on met2, 0.3 um wide at 0.3 um spacing. From the kit's capacitance values in the Magic technology file (sky130A.tech), such a wire has 17.5 aF/um2 of area capacitance to the substrate (5 aF/um), 37.8 aF/um of fringe on each edge (76 aF/um), and 50 aF/um of sidewall coupling to a neighbour on each side at 0.3 um (100 aF/um), which is taken to ground. That is 0.18 fF/um. Each length is the Manhattan distance between the pins in the sketch plus about 10 um inside the blocks. Each load is a lumped capacitor on the driver's node, marked "estimated wire load" in spice/rx_lane.spice.

| Net | From | To | Length (um) | Load a side (fF) |
|---|---|---|---|---|
| dp, dn | la | dec_pair and xconvd | 165 | 30 |
| ip, in | vco | both dly_line | 115 | 21 |
| qp, qn | vco | xconvq | 155 | 28 |
| ckdp, ckdn | xdlydec | dec_pair and xconvck | 65 | 11.7 |
| d0p, d0n, d1p, d1n | dec_pair | xconv0, xconv1 | 15 | 2.7 |
| ckfp, ckfn | xdlypd | ck_replica | 15 | 2.7 |
| ckrp, ckrn | ck_replica | xconvpd | 15 | 2.7 |
| ckpd, ckpdb | xconvpd | pd | 40 | 7.2 |
| dc, dcb | xconvd | pd | 110 | 20 |
| err, ref | pd | cp | 55 | 9.9 |
| vctrl | cp and filter | vco | 120 | 22 |
| d0, d1 | xconv0, xconv1 | deser | 15 | 2.7 |
| ckc, ckcb | xconvck | deser | 90 | 16.2 |

The complement dcb is not used by the detector, but it is routed beside dc as a dummy so that the converter's two outputs stay equally loaded. The static nets (vbn, the bias currents, vcm, vmid, band, th, preset and the enables) carry no wire load, because their wire capacitance only slows their settling.

The ring's own nodes (s0p to s3n inside the vco) each carry 20 um of met1, 0.14 um wide with neighbours at 0.25 um. With 25.8 aF/um2 of area capacitance, 40.6 aF/um of fringe on each edge and 44 aF/um of sidewall coupling on each side, that is 0.17 fF/um, or 3.4 fF a node.

Inside the blocks, the loads that were already in place stay: 20 fF on each side of the decision pair's clock (and so on its replica), 5 fF on each tap of the delay line, and the loads inside la_stage and the deserialiser.
