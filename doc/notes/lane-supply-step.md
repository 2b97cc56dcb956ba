# Lane under a supply step

`make lane-supply-step` runs the lane bench at ss_95C_1v71 with `--supply-step`. The bench steps its supply source down by 50 mV in 2 ns, 64 bits into the compared bits, and compares 264 bits after the step (328 in all). It prints `errors`, `bits` and `lane_step_ui`, the largest move of the sampling point after the step against its place over the 64 bits before it. The move is taken from the data crossings at FF1's input against the decision clock, averaged over blocks of 32 bits every 8 bits and unwrapped from block to block, so a cycle slip counts as a whole UI. lane_step_ui is the transistor lane's counterpart of the model's supply_step_ui (row limit 0.1 UI).

## Before the regulated ring

The ring of main today runs from vdd, and the lane lost lock on the step.

| Figure | ss_95C_1v71 |
|---|---|
| Start from the model | band 2, vctrl 0.7352 V, code 17 |
| Errors before the step | 0 in 64 |
| Errors in the compared bits | 117 in 328 |
| lane_step_ui | 4.38 UI (still slipping at the end of the run) |
| Byte clock over the compared bits (median) | 8.175 UI, so the ring ran 2.2 % slow for most of them |
| vctrl | 0.737 V before the step, 0.715 to 0.762 V after it |

The run was `signoff sim` of the lane bench with `--supply-step --jobs 1 --settle-bits 200` (KLU, schematic with the extracted decision pair, 41.2 CPU minutes with the block measurements on a loaded machine). At 238 MHz/V of ring supply sensitivity at the slow corner, the step slows the ring by about 12 MHz (1.9 %), which needs about 110 mV more on vctrl at a Kvco of 109 MHz/V. The proportional path gives about 50 mV a UI, so the phase error runs past a UI and the data slips while C1 charges, which takes microseconds. Unwrapped with blocks every 16 bits instead of 8, the same run reads 3.9 UI, and counting the decision clock's edges against the bit grid gives 5.9 UI, so beyond about half a UI the figure only says that lock was lost.

## Eight-band ring

`make lane-supply-step` at ss_95C_1v71 on the eight-band ring on vdd, before its temperature compensation (schematic with the extracted decision pair, KLU, 43.7 CPU minutes on a loaded machine). The ring has no regulator, so the lane loses lock again.

| Figure | ss_95C_1v71 |
|---|---|
| Start from the model | band 5, vctrl 0.8292 V, code 17, ring 624.54 MHz |
| Errors in the compared bits | 126 in 328, of which 64 come before the step and 264 after it |
| lane_step_ui | 5.10 UI, still slipping at the end of the run |
| Byte clock over the compared bits (median) | 8.204 UI, so the ring ran 2.5 % slow for most of them |
| Model on the same block measurements | the ring moves -19.7 MHz, 3.32 UI through the proportional path, and the loop slips 852 UI |

The temperature compensation moved the ring's supply figure at ss only from 3.93 to 3.38 of Kvco, so the run was not repeated on it. The cause stays until the ring meets its own supply row (design note on the ring's supply attempts).
