# Supply step in the model

The model steps vdd by 50 mV in 2 ns from the trained lane, once down and once up, and holds the new level for 20 us. Two parameters from the block measurements carry the step into the loop:

| Parameter | Unit | How the block measurements take it |
|---|---|---|
| vco_supply | Hz/V | The ring's frequency over the first 8 periods after the ramp ends, against the 16 periods before it starts, over the step |
| clk_supply | s/V | The change in (decision clock delay - detector clock delay + detector data converter delay) over the 16 periods after the ramp, against the 16 before it, over the step |

Both come from one deck at the lock point: the ring with every clock load, the decision code held at 16, vctrl held on C1 through 100 kohm, and data toggling every UI into FF1 and the detector's data converter. The data source hangs from vdd, so its common mode follows the step as a resistor-loaded stage's does. The deck settles for 50 ns, times the loaded ring for the table's scale, and then steps vdd down.

In the model the ring runs at its table's frequency plus vco_supply times vdd's departure from nominal, and every decision instant moves by clk_supply times the same departure. The detector sees only the ring's step. Its proportional path holds a ring step dF at about dF / (Kvco K R) UI, where K is the detector and pump gain in A/UI (pd_gain times the UI), until C1 takes the step over. The clock paths' share is not seen by the detector, so it stays for as long as vdd does.

supply_step_ui is the largest distance of a decision instant from where the same instant sat before the step, the worse of the two directions. Each instant is compared with the instant at the same place in the pattern and in the half-rate cycle (254 bits earlier or more), so the detector's ripple, which repeats with them, drops out. The model also prints the proportional path's estimate and the clock paths' share, so you can see which one dominates.

## Results

The first three rows are the first lane's ring, with no regulator. The last row is the ring on its regulated rail (ring branch at 9e661ad, merged), at tt only.

| Corner | vco_supply (MHz/V) | Kvco (MHz/V) | clk_supply (ps/V) | Proportional path estimate (UI) | supply_step_ui down / up (UI) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 175.6 | 152.5 | +49.8 | 1.21 | 391 / 118 (cycle slips) |
| ss_95C_1v71 | 337.0 | 109.2 | +66.2 | 2.56 | 755 / 600 (cycle slips) |
| ff_n40C_1v89 | 103.7 | 174.4 | -11.9 | 0.69 | 29 / 6.5 (cycle slips) |
| tt_27C_1v80, regulated ring | 50.6 | 207.5 | -8.4 | 0.26 | 0.262 / 0.259 |

At tt the ring falls from 625.56 MHz to 616.78 MHz over the first 8 periods after a 50 mV drop and recovers to 619.08 MHz over the next 8, against 621.4 MHz from the static figure of 84 MHz/V. A step of 1.21 UI through the proportional path is more than the loop can hold, so the model slips cycles and does not pull back in within 20 us, because the detector has no frequency acquisition. The figure then only says that the row is missed. The transistor lane slipped one cycle in the 264 bits it ran after the same step.

On the regulated rail the ring falls from 626.14 MHz to 623.61 MHz over the first 8 periods and recovers to 624.62 MHz over the next 8. That is 0.24 of Kvco, against the 0.08 that the ring's row allows, and the loop now holds the step without a slip but misses 0.1 UI.

With the first lane's tt parameters and vco_supply set to 12.2 MHz/V (0.08 of Kvco, which the ring's own row allows), the model gives 0.078 UI down and up, against 0.084 UI from the proportional path alone.

At ss the ring falls from 625.64 MHz to 608.79 MHz over the first 8 periods and recovers to 610.72 MHz over the next 8, and at ff from 625.59 MHz to 620.41 MHz and then 622.84 MHz.

The clock paths nearly cancel. For the 50 mV drop at tt the decision clock moves +1.2 ps, the detector's clock +13.8 ps and the detector's data +10.1 ps, so the sampling instant moves -2.5 ps against the data. At ss the three move +2.9, +23.7 and +17.6 ps, which gives -3.3 ps, and at ff +1.0, +8.8 and +8.4 ps, which gives +0.6 ps.

## What the model leaves out

- The detector's own flip-flops and gates on vdd, which move its zero (pd_zero).
- The pumps' currents and their up/down ratio against vdd, which move the lock point through the ratio.
- The decision latch's sampling instant against its own clock (latch_sampling).
- The ring's recovery after the first periods. The model holds the first periods' move for the whole step, which overstates the ring's share once the loop has settled.
- The settling of the bias and of the CMOS delays beyond 16 periods. The delays change at once in the model.

The amplifier's delay change needs no term, because it moves the data at FF1 and at the detector's converter alike and the loop follows it.

## Attempts on the loop side

The row can be met from the loop only if the proportional path holds the ring's move: at tt_27C_1v80 on the eight-band ring, 50 mV at 218 MHz/V is 10.9 MHz, and 0.1 UI needs Kvco K R of about 109 MHz a UI, against about 7 today. A gain fifteen times higher would put the jitter-transfer bandwidth far above the locked 3 MHz. The model was run on the committed tt parameter set (tests/cases, measured on the eight-band ring) with the loop's gains scaled, from a script outside the project (hilock_model with +params on an edited copy of the set).

| Attempt | supply_step_ui down / up | jtf_bw_mhz | jtf_peak_db | jtol_uipp |
|---|---|---|---|---|
| As measured | 538 / 223 UI (slips) | 2.73 | 0.29 | 0.558 |
| Filter resistor doubled | 567 / 154 UI (slips) | 6.77 | 0.10 | 0.472 |
| Filter resistor four times | 609 / 108 UI (slips) | 11.89 | 2.87 | 0.320 |
| Both pump currents doubled | 582 / 206 UI (slips) | 2.76 | 0.30 | 0.554 |

Every attempt still slips cycles after the step, and the two with a larger filter resistor miss the jitter-transfer bandwidth. The pump current alone hardly moves the bandwidth, because the bang-bang detector's gain, not the pump, sets it at this jitter. The fix has to come from the ring's supply rejection (the ring's own row allows 0.08 of Kvco, with which the model gave 0.078 UI above).
