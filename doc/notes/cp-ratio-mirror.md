# Data pump ratio from one reference

The data pump sources 10 uA on Error and sinks 5 uA on Reference, and the lock point of the data loop sits where the two charges cancel. With the up and down currents taken from two outputs of the bias block (ibup and ibdn) through separate mirrors, the up over down ratio varied by 7.4 % sigma over mismatch, because it carried the mismatch of both bias mirrors and both pump mirrors.

Both currents now come from the one 10 uA that the bias block sinks from ibup. MU1 is the diode for it, MU2 copies it as the up source, and MU5, half of MU1, sends 5 uA into the NMOS diode MD1, which MD2 copies as the down source. The ratio then depends only on MU2 against MU5 and on MD2 against MD1. The bias block's own mismatch still moves both currents together (about 6 % sigma), which changes the loop gain but not the lock point. The ibdn pin is gone from cp, and its mirror (M13) and pin are gone from bias.

## Sizing

| Device | Units | Unit W/L (um) | Current |
|---|---|---|---|
| MU1 (diode), MU2 (up source) | 2 each | 20 / 4 | 10 uA |
| MU5 (down branch) | 1 | 20 / 4 | 5 uA |
| MD1 (diode), MD2 (down source) | 2 each | 4 / 8 | 5 uA |
| MBP5, MBN5 (follower tails) | 4, 8 | 20 / 4, 4 / 8 | 20 uA each |

The PMOS units keep the W/L of 10 for 10 uA that the up source needs to stay in saturation at vctrl 1.35 V and 1.71 V (see "Pump mirror headroom at 1.71 V"), with twice the length and four times the area of the old source. The NMOS units keep the old W/L of 1 for 5 uA, which holds the down source at vctrl 0.35 V, with twice the length and four times the area. In SKY130 the threshold mismatch is 5.86 mV um for pfet_01v8 and 3.36 mV um for nfet_01v8 over the square root of the area. That gives about 0.8 mV of threshold difference between MU2 and MU5 and 0.6 mV between MD1 and MD2, and with gm/I near 10 /V each pair adds 0.6 to 0.8 % to the ratio, about 1 % together.

The matched devices must be drawn as common-centroid rows with a dummy at each end: MU2 MU1 MU5 MU1 MU2 for the PMOS and MD2 MD1 MD1 MD2 for the NMOS. The follower tails use the same units so that their 20 uA tracks over the corners, and they are placed outside the matched rows.

## Results

The ratio is measured by the cp bench on a fourth pump, biased by a real bias block from a 1.2 V bandgap through 1 kohm, with the loop filter on vctrl and its preset switch holding vctrl at vmid (0.93 V with the pump's current through the switch). One operating point is taken with up asserted and one with dn asserted, and the bench prints `ratio` beside `iup_lock_ua`, `idn_lock_ua` and `vlock_v`. You can rerun it with:

    signoff sim signoff/hilock.toml cp --corner tt_27C_1v80 --samples 30 --out build/cp_mc

Note that with the row in place a run of the cp bench at tt_27C_1v80 is the 30 samples (about 3.5 CPU minutes), and `--samples 0` gives one nominal run while you design.

Both runs below used this bench, 30 kit mismatch samples at tt_27C_1v80 with signoff's fixed seeds, schematic. The old pump was run with its own ports.

| Figure | Two references | One reference, 2:1 |
|---|---|---|
| ratio, mean | 2.020 | 1.984 |
| ratio, sigma | 0.150 | 0.0219 |
| ratio, sigma/mean (pump_ratio_sigma, max 0.02) | 0.0744 | 0.0110 |
| ratio, lowest and highest | 1.711, 2.330 | 1.944, 2.028 |
| up current at the lock point, mean and sigma (uA) | 10.18, 0.57 | 10.26, 0.59 |
| down current at the lock point, mean and sigma (uA) | 5.05, 0.23 | 5.17, 0.29 |

The lock point moves with the ratio by the same fraction of the Error pulse, which is 382 ps wide at lock (pd bench). The ratio's sigma therefore moves the lock point by about 4.2 ps sigma, against 28 ps with two references.

The currents of the block rows, with the 10 uA bench reference and no mismatch, stay inside their limits at every corner (schematic):

| Corner | Up at 0.35, 0.9, 1.35 V (uA) | Down at 0.35, 0.9, 1.35 V (uA) |
|---|---|---|
| tt_27C_1v80 | 9.97, 9.96, 9.91 | 4.93, 5.01, 5.01 |
| ss_95C_1v71 | 9.97, 9.96, 9.86 | 4.92, 4.99, 5.00 |
| ff_n40C_1v89 | 9.97, 9.96, 9.93 | 4.92, 5.01, 5.03 |
| crossed, lowest | 9.94, 9.93, 9.86 | 4.91, 4.97, 4.98 |
| crossed, highest | 9.98, 9.97, 9.93 | 4.93, 5.01, 5.03 |

Leakage when disabled stays below 0.002 nA at every corner.

The loop sees the change as follows at tt_27C_1v80 (schematic). The detector bench drives the pump with a 10 uA bench reference, and the model's own pump measurement uses a copy of the lane's bias.

| Figure | Two references | One reference, 2:1 |
|---|---|---|
| detector zero after the bit centre (pd bench) | 41.8 ps | 41.9 ps |
| detector gain (pd bench) | 5.09 uA/UI | 5.25 uA/UI |
| up and down current in the lane's bias (model's pump measurement) | 10.20, 5.02 uA | 10.22, 5.13 uA |

The down current in the lane's bias now follows the up current at 1.99 instead of the separate 5 uA output, so the model parameter files change with the next model bench run.

## Reference of the current rows

The current rows are specified with a 10 uA reference, and the bench feeds those three pumps from a 10 uA source as before. The bias block's ibup follows its poly resistor and delivers 8.71 uA at ss_95C_1v71 and 11.87 uA at ff_n40C_1v89 (bias bench, schematic), so no mirror in the pump can hold 9.5 to 10.5 uA from it at those corners. The lane-biased pump shows this directly (8.88 uA up at ss and 12.04 uA at ff), and its ratio stays at 1.994 and 1.987.
