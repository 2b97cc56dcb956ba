# KLU in CI

The lane bench solves its clock-path deck and its lane deck with KLU instead of ngspice's default Sparse solver. The solver is set by `option klu` in the .control block of each deck that the bench writes (constant SOLVER in benches/lane.py). You can run the bench on Sparse with `--solver sparse`, for example to compare a change of circuit on both solvers. The clock and supply decks of the block measurements and the margin and sense benches' data-path decks use KLU too. Every other deck of CI still runs on Sparse, for the reasons given below.

## Lane at the typical corner

Both runs used the same circuits, header and netlists, and started from the model's training at tt_27C_1v80 (band 1, vctrl 0.701427 V, code 16, model sampling margin 0.452 UI). The Sparse run is `signoff sim signoff/hilock.toml lane --corner tt_27C_1v80` at commit 4e6b47d. The KLU run is `benches/lane.py --band 1 --vctrl 0.701427 --code 16 --solver klu` with the Sparse run's header and netlist, so it skips the block measurements and the model. All figures are schematic, with the extracted decision pair.

| Figure | Sparse | KLU |
|---|---|---|
| Ring at the start (clock-path deck) | 624.737 MHz | 624.737 MHz |
| Data crossings after sampling at the start | 0.469 UI | 0.469 UI |
| Errors in bits | 0 in 264 | 0 in 264 |
| Early / late margin | 0.498 / 0.444 UI | 0.498 / 0.444 UI |
| Sampling margin, lane against model | 0.444 against 0.452 UI (1.7 %) | 0.444 UI (same model) |
| Drift | +0.0028 UI | +0.0028 UI |
| Latency | 28.44 UI | 28.44 UI |
| Energy | 23.22 pJ/bit | 23.22 pJ/bit |
| Time points of the lane deck | 27,622 | 27,622 |
| Newton iterations of the lane deck | 123,618 | 124,168 |
| CPU of the clock-path and lane decks | 45.2 min | 24.8 min |

The two solvers gave the same figures to the printed digit and the same time points. The CPU ratio of 0.55 was measured while other work held the machine at a load of 10 to 14 on 8 cores. Both runs were slowed by about a factor of two (the Sparse run's block measurements took 20.6 CPU minutes, against 9.4 in the CI run of 18cec37), and the Sparse run went on for 25 minutes after the KLU run had ended, so the ratio is uncertain. The tool notes give 0.67 to 0.76 for the clock-path deck alone. Plan with 0.7.

## Other decks

Each deck below was run once with each solver at tt_27C_1v80 on the same circuits, with `options = "klu"` in the [spice] table of a copy of signoff/hilock.toml for the KLU run (`signoff sim CONFIG BENCH --corner tt_27C_1v80`).

| Deck | Figures, Sparse | Figures, KLU | CPU, Sparse / KLU (min) | Kept |
|---|---|---|---|---|
| dec (extracted pair) | 9 passes, 0 errors in 254 bits, window 775 ps (0.969 UI) at 0.8 Vppd and at 0.1 Vppd, 4.470 mA, 850.32 mV | the same, every printed digit | 8.27 / 8.02 | Sparse |
| delay | step 25.143 ps, least step 18.413 ps, monotonic range 704.103 ps, code 0 at 360.935 ps, 762.055 mVppd, 1.64177 mA | the same, every printed digit | 3.55 / 3.82 | Sparse |

The decision bench gains only 3 % and the delay bench loses 8 %, because these small decks spend most of their time evaluating the kit's transistor models rather than solving the matrix (design note on the decision bench's run time). KLU pays only on decks as large as the lane's, so both stay on Sparse. The other plain decks are smaller still and were not run with KLU.

The block measurements (python/hilock/blocks.py) were run once with `option klu` added to every deck's control block, from a wrapper outside the project, at tt_27C_1v80 with the Sparse lane run's header and netlist (one ngspice at a time). The parameter files agree closely. The ring tables differ by at most 0.002 %, Kvco is 152.652 against 152.654 MHz/V, the delay tables by at most 0.2 ps, the loaded ring by 0.002 % (625.651 against 625.662 MHz). The model trained on the KLU file gives the same band, code, lock time (113.742 us) and jitter peaking (0.290 dB), vctrl 0.701493 against 0.701427 V, sampling margin 0.4518 UI on both, jitter bandwidth 2.8239 against 2.8241 MHz and jitter tolerance 0.6207 against 0.6211 UIpp (one step of its search).

| Block deck | Sparse (CPU s, load 11 to 13) | KLU (CPU s, load about 8) |
|---|---|---|
| clock | 343.9 | 175.1 |
| ring_loaded | 367.5 | 205.0 |
| ring_fine | 93.9 | 80.8 |
| ring_low, ring_high | 91.2, 85.5 | 119.4, 91.0 |
| la, latch | 51.5, 88.7 | 49.1, 122.2 |
| all | 1233 | 950 |

The machine was more loaded during the Sparse run, so only the pattern counts. The two large decks (the lane's clock path with its loads) ran in about half the CPU time, while the small ring and latch decks ran slower.

The block measurements now solve their two decks of the clock path with every load (clock and supply) with KLU and keep the others on Sparse. With KLU on these two and on the ring, detector and delay decks, the model bench at tt_27C_1v80 (`signoff sim signoff/hilock.toml model --corner tt_27C_1v80`, schematic, the eight-band ring) gave the same figures as on Sparse to within 0.2 %, except the clock paths' supply sensitivity (0.436 against 0.451 ps/V, 0.015 ps/V apart): Kvco 146.107 MHz/V on both, vctrl at lock 0.762605 against 0.762607 V, model margin 0.4461 against 0.4460 UI, jitter bandwidth 2.72765 MHz and peaking 0.2947 dB on both, jitter tolerance 0.5585 against 0.5581 UIpp, supply_step_ui 539.5 against 538.5 UI (both slip). The clock and supply decks took 152 and 292 CPU s against 185 and 345 on Sparse, under a load that changed between the runs, while the ring decks again gained nothing, so they went back to Sparse.

## Where KLU is not used

KLU gives wrong results in a .noise analysis, and ngspice can fail to find an operating point with it. No deck of CI runs .noise today, but the phase-noise measurement of the model's ring (a .noise run of one stage) must stay on Sparse. The plain decks (term, la, dec, delay, conv, pd, cp, lpf, deser, bias, pfd, cpref, div4) stay on Sparse, because the two that were timed gained nothing and the rest are shorter. The vco bench stays on Sparse. Run side by side at ff_n40C_1v89 on the eight-band ring, with `option klu` in its control block in one copy, it took 5.12 against 5.05 CPU minutes, and its figures moved slightly (temp_dev_pct 7.02 against 6.88 %, Kvco 164.71 against 164.49 MHz/V, supply_kvco_ratio 0.7542 against 0.7537).

The margin and sense benches simulate the amplifier, the decision pair and the delay line from the far end (about half the lane's devices). One phase of the margin bench at ss_95C_1v71 (320 ps), run on both solvers side by side from the same deck, took 146 CPU s with KLU against 190 with Sparse (0.77) and gave the same 254 bits with no error at the same lag. The whole margin bench on KLU at that corner (`signoff sim signoff/hilock.toml margin --corner ss_95C_1v71`, schematic with the extracted pair) gave cpm_ui 0.9313, the window 100.0 to 845.0 ps at 5 ps resolution in 19 runs, the same as the Sparse bench in the CI run of 3d9c9db, in 43.4 CPU minutes on a loaded machine. The sense bench shares the deck, so it runs on KLU too: its first two mismatch samples at tt_27C_1v80 gave 0 errors in 254 bits, eyes of 564 and 624 mV and 2.6 CPU minutes each, as on Sparse in that CI run, so it gains nothing measurable.
