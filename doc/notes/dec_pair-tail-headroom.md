# Decision pair: latch tails in triode at the slow hot corner

At ss_95C_1v71 the tails of all eight latches work in triode and carry less than their mirrored current. The latch clock levels come from the clock buffer, so the buffer sets the tail voltage: the conducting clock switch's source sits one Vgs below the high clock level, and R1 places the clock about 0.3 V below the data. Slow, hot devices need the largest Vgs, and with high poly resistance R1, R2 and R3 drop the most, so the tails sit lowest at this corner. Their gate (vbn) is at 0.98 V there, and four tail fingers that carry 428 uA with Vds = Vgs carry 349 uA at the tails' mean voltage of 0.26 V.

## Measurement

A copy of benches/dec.sp printed every latch's tail voltage and tail current (the sum of its four fingers), the voltage across the clock switch that conducts, master0's differential output at the instant it enters hold, and the swing at d0. It ran one transient of 150 bits on the extracted pair at the bench's start phase (-30 ps) with 0.1 Vppd of data, and the figures cover the last 120 bits. The tail figures are master0's. The tails of the eight latches agree within 3 mV and 2 uA.

| Figure | tt_27C_1v80 | ss_95C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| vbn | 0.954 V | 0.980 V | 0.933 V |
| Tail voltage, mean (least) | 0.398 (0.336) V | 0.262 (0.214) V | 0.568 (0.499) V |
| Tail current, mean | 403 uA | 353 uA | 419 uA |
| Share of the current at Vds = Vgs | 0.94 | 0.82 | 0.98 |
| Across the conducting clock switch, mean (least) | 0.316 (0.203) V | 0.356 (0.238) V | 0.270 (0.156) V |
| master0 at the start of hold, mean (least) | 68.6 (65.3) mV | 63.7 (60.8) mV | 65.5 (62.5) mV |
| Swing at d0 | 850 mVppd | 877 mVppd | 751 mVppd |
| Supply current | 4.47 mA | 4.04 mA | 4.63 mA |

The tails at ss therefore carry 12 % less than at tt, and 18 % less than with Vds = Vgs. The clock switch that conducts has 0.24 to 0.53 V across it.

More bias current does not help. With 61 uA into the bench's unit diode in place of 50 uA, the latch tails at ss fell to 337 uA at 0.19 V, because the buffer's own tail then drew more current through R1 and pulled the clock levels down further.

## What it costs

The dec bench on the extracted pair gives these figures (`signoff run signoff/hilock_dec.toml -j 1`):

| Figure | tt_27C_1v80 | ss_95C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| decision_window_ui (0.1 Vppd) | 0.969 UI (775 ps) | 0.969 UI (775 ps) | 0.977 UI (781 ps) |
| window_ui (0.8 Vppd) | 0.969 UI | 0.984 UI | 0.984 UI |
| swing_mv | 850 | 877 | 751 |
| idd_ma | 4.47 | 4.04 | 4.63 |

The decision window at 0.1 Vppd, which is the sign-off row, is as wide at ss as at tt, edge for edge. The loads' high resistance at this corner more than makes up for the lower current, so the swing at ss is the largest of the three corners. The only loss is in small-signal gain. From the same 0.1 Vppd, master0 holds 7 % less at ss than at tt, so the slow corner treats 100 mVppd as the typical corner would treat 93 mVppd. The decision window above already includes that loss.

## Why the schematic stays

A shorter R1 raises the clock levels and gives the tails their headroom back. It was tried on the extracted netlist with R1's body cut from 1.0 to 0.5 um:

| Figure | ss, R1 as drawn | ss, R1 of 0.5 um | ff, R1 as drawn | ff, R1 of 0.5 um |
|---|---|---|---|---|
| Tail voltage, mean | 0.262 V | 0.314 V | 0.568 V | 0.612 V |
| Tail current, mean | 353 uA | 378 uA | 419 uA | 421 uA |
| Across the conducting clock switch, least | 0.238 V | 0.187 V | 0.156 V | 0.121 V |
| master0 at the start of hold, mean | 63.7 mV | 70.1 mV | 65.5 mV | 68.8 mV |
| Swing at d0 | 877 mVppd | 933 mVppd | 751 mVppd | 755 mVppd |
| decision_window_ui | 0.969 UI | 0.969 UI | 0.977 UI | 0.977 UI |

The change recovers the small-signal gain at ss, but the decision window stays exactly where it was at both corners. It also takes 35 mV from the clock switches at ff, where they already have the least voltage across them, and it would have to be copied into ck_replica, which repeats the buffer's devices and sizes. Because the shortfall costs no row and the change gains none, the schematic is kept as it is.

## How the figures were made

The probed copy of the bench ran through `signoff sim` with a configuration equal to signoff/hilock_dec.toml apart from its deck. The cases with a shorter R1 ran the deck that `signoff sim` wrote, with R1's length edited in the extracted netlist, in ngspice under the start-up file that signoff writes. For the fast corner, the same deck took the corner's own model and supply lines. The windows with a shorter R1 came from the dec bench's deck treated in the same way.
