# hilock

hilock is a 1.25 GBd NRZ clock-and-data-recovery receiver lane, delivered as IP for the retimer die on the electrical side of an optical module. It takes the data from the module's transimpedance amplifier over a short flex and trace, recovers a 625 MHz half-rate clock from it, and hands 16-bit words to the logic at 78.125 MHz. The data path and both clock loops are transistors on the SKY130 kit (1.8 V). The word-clock logic is synthesisable SystemVerilog, the training that drives it is C, and a real-number SystemVerilog model of every block runs both. The lane trains itself: the logic chooses the ring's band, locks it to the reference, hands over to the data loop and centres the decision clock's delay code, and the transistor lane starts from what the logic found on the model at the same corner.

The amplifier (la) cancels its own offset with a slow loop around its three stages (la_offset), so the data path needs no trim. The decision clock passes a 63-wire delay line driven by th0 to th62, and the detector's clock passes the same line with 34 of its 63 loads fixed in, so the eye's centre falls near the middle of the decision line at every corner. The logic searches the code for both edges of the eye, and the training then centres the code in delay. A signal detect (sigdet) rectifies the amplifier's output and drives sig_det, and the logic watches it and the recovered frequency after lock for loss of signal and loss of lock.

```
 far end                 | hilock
 PRBS7, 50 ohm a leg     |
 --> channel (4 dB) ---> rx_term --> la (la_offset loop) --+--> dec_pair (FF1 -> FF2, two phases) --> cml2cmos x2 --> deser 1:8 --> byte0..7, byte_clk --> logic --> word[15:0]
                         |                                 |        ^ decision clock                                     ^                                      78.125 MHz
                         |                                 +--> cml2cmos --> pd --> cp (up 10 uA, down 5 uA) --> lpf (preset to vmid) --> vctrl
                         |                                 |                 ^ detector clock                                            ^   |
                         |                                 +--> sigdet --> sig_det ---------------------------------------------> logic |   |
                         |   vco I --> dly_line (th0..th62) --+--> dec_pair, cml2cmos --> deser                                         |   |
                         |   vco I --> dly_line (34 of 63) --> ck_replica --> cml2cmos --> pd                                          |   |
                         |   vco Q --> cml2cmos --> div4 --> pfd <-- ref_clk 156.25 MHz   --> cp_ref (ref_en) -------------------------+   |
                         |   vco <------------------------------------------------------------------------------------------- vctrl, band
                         |   vbg --> bias --> vbn, pump currents, vcm, vmid (buffered), sd_ref
                         |   logic: band, th0..th62, preset, ref_en, data_en, loss watch; C training on the register bus
```

## Results

This release adds an offset loop around the amplifier, an amplitude signal detect on its output, a 63-wire delay line whose training finds both edges of the eye and centres the code in delay, a loss-of-lock and loss-of-signal watch in the logic, and the ring's phase noise from its devices in the model. Figures marked *CI 357a7ef* come from the clean-clone CI run of 357a7ef (`.ci/run` with tests, then `signoff run` of the three configurations, 8 cores). The *lane step* run is `make lane-supply-step` at ss_95C_1v71, run once outside CI on the eight-band ring before its temperature compensation.

The decision pair is drawn, and every bench that uses it simulates its extracted layout (capacitance only). Every other block is a schematic with estimated wire loads. ngspice's devices are noiseless in transient, and a short run proves no low error rate.

| Row | Limit | Measured (tt / ss / ff unless one corner) | Source, run | Status |
|---|---|---|---|---|
| prbs_errors_typical | 0 errors | 0 errors in 264 bits at tt_27C_1v80 | lane (decision pair extracted, other blocks schematic), CI 357a7ef | met |
| prbs_bits_typical | at least 254 bits | 264 bits at tt_27C_1v80 | lane (decision pair extracted, other blocks schematic), CI 357a7ef | met |
| prbs_errors | 0 errors at every corner | 0 / 0 / 0 errors in 264 bits | lane (decision pair extracted, other blocks schematic), CI 357a7ef | met |
| prbs_bits | at least 254 bits at every corner | 264 / 264 / 264 | lane (decision pair extracted, other blocks schematic), CI 357a7ef | met |
| latency | at most 64 UI, pad to word | 28.40 / 28.70 / 28.23 UI | lane (schematic, extracted pair) plus RTL cycles, CI 357a7ef | met |
| margin_agreement | model within 20 % of transistors | 5.2 / 4.5 / 12.5 % (lane 0.436 / 0.443 / 0.418 UI, model 0.459 / 0.463 / 0.470 UI) | model against the lane (schematic, extracted pair), CI 357a7ef | met |
| energy_per_bit (stretch) | at most 90 pJ/bit at tt | 25.21 pJ/bit at tt_27C_1v80 (23.27 on the release before the 63-wire lines, the offset loop and the signal detect) | lane (decision pair extracted, other blocks schematic), CI 357a7ef | met |
| sensitivity | 0 errors at 60 mVppd launched, 8 mismatch samples | 0 errors in 254 bits in each of 8 samples at tt_27C_1v80, eye at the latch input 544 to 626 mV (offset loop closed, signal detect on the amplifier) | sense bench (la with its offset loop, schematic, dec_pair extracted, kit mismatch), CI 357a7ef | met |
| clock_phase_margin | at least 0.45 UI at ss | 0.931 UI at ss_95C_1v71 (window 225 to 970 ps, 8 phases, 19.2 CPU min) | margin bench (la with its offset loop, signal detect, schematic, dec_pair extracted, 63-wire line), CI 357a7ef | met |
| decision_window (signoff/hilock_dec.toml) | at least 0.8 UI at every corner | 0.969 / 0.969 / 0.977 UI | decision bench on the extracted, strapped pair, CI 357a7ef | met |
| delay_step | at most 40 ps at ss | 31.06 ps at ss_95C_1v71 (63-wire line) | delay bench biased from the bias block, schematic, CI 357a7ef | met |
| delay_range | at least 480 ps at ff | 1168 ps at ff_n40C_1v89 | delay bench biased from the bias block, schematic, CI 357a7ef | met |
| vco_band | at least 5 % | 9.23 / 6.72 / 10.99 % | vco bench, schematic, CI 357a7ef | met |
| jtf_bandwidth | 1 to 3 MHz | 2.83 / 2.19 / 2.84 MHz | model bench (model, block measurements on the schematic with the extracted pair), CI 357a7ef | met |
| jtf_peaking | at most 0.5 dB | 0.30 / 0.27 / 0.36 dB | model bench (model, block measurements on the schematic with the extracted pair), CI 357a7ef | met |
| jitter_tolerance | at least 0.2 UIpp | 0.599 / 0.582 / 0.615 UIpp, the worst of four start phases (estimate at 1e-12 with 0.01 UI rms random jitter) | model bench (model, block measurements on the schematic with the extracted pair), CI 357a7ef | met |
| lock_time (stretch) | at most 200 us | 102.9 / 99.5 / 88.8 us (coarse then fine search of the 63-wire line) | model bench with the C training (model), CI 357a7ef | met |
| logic_failures | 0 | 0 failed cases at each of three corners' sets | logic bench (RTL with the model), CI 357a7ef | met |
| reset_unknowns | 0 bits | 0 bits | Icarus reset test (RTL), CI 357a7ef | met |
| route_violations | 0 | 0 (router, final DRC, antenna) | flow bench (routed layout of the logic, cells padded by a site, 34.8 CPU min on two threads in a run outside CI), CI 357a7ef | met |
| setup_slack | at least 0 ns | 0.0679 ns (slow library corner) | flow bench (routed layout with its extracted RC), 5 % derate, CI 357a7ef | met |
| hold_slack | at least 0 ns | 0.1621 ns (fast library corner) | flow bench (routed layout with its extracted RC), 5 % derate, CI 357a7ef | met |

The project's own rows of a real die, each held in signoff/hilock.toml at the locked corners, and in signoff/hilock_crossed.toml at the crossed corners (ss_n40C_1v71, ff_95C_1v71, ss_95C_1v71_rclow, ff_n40C_1v89_rchigh) where named:

| Row | Limit | Measured | Source, run | Status |
|---|---|---|---|---|
| vco_running | the ring runs at vctrl 0 V and vdd in every band at both rates | 1 at every locked corner (CI 357a7ef) and every crossed corner (CI 357a7ef) | vco bench, schematic | met |
| vco_band_1g0625 | at least 5 % about 531.25 MHz (rate 1) | 9.01 / 9.24 / 12.77 % (CI 357a7ef; 7.54 / 11.23 / 7.83 / 11.66 % at the four crossed corners, CI 357a7ef) | vco bench, schematic | met |
| vco_band at the crossed corners | at least 5 % | 6.00 / 10.53 / 7.19 / 12.53 % | vco bench, schematic, CI 357a7ef | met |
| ring_start | at most 100 ns from the latched state and after a 1 us supply ramp | 11.3 / 13.4 / 10.6 ns (CI 357a7ef; 12.3 / 10.9 / 10.7 / 16.8 ns at the crossed corners, CI 357a7ef) | vco bench, schematic | met |
| ring_temperature | within 3 % over -40 to 95 C at fixed vctrl | 0.46 / 0.94 / 1.01 % | vco bench, schematic, CI 357a7ef | met |
| ring_supply_sensitivity | at most 0.08 of Kvco over the first 8 periods after a 50 mV step in 2 ns | 1.06 / 3.43 / 0.49 of Kvco (CI 357a7ef); 5.31 / 0.80 / 3.23 / 0.64 at the crossed corners (CI 357a7ef) | vco bench, schematic | missed after three attempts, pending |
| pump_ratio_sigma | sigma/mean at most 0.02 over 30 mismatch samples at tt | 0.0123 | cp bench, schematic, 30 fixed-seed samples, CI 357a7ef | met |
| supply_step_ui | at most 0.1 UI | the loop slips cycles at tt and ss (384 / 775 UI) and moves 10.4 UI at ff | model bench (model), CI 357a7ef | missed, pending |
| temperature_track_min | vctrl at least 0.35 V | 0.756 / 0.894 / 0.867 V | model bench (model), 1 ms ramp, CI 357a7ef | met |
| temperature_track_max | vctrl at most 1.35 V | 0.786 / 0.952 / 0.944 V | model bench (model), 1 ms ramp, CI 357a7ef | met |

Rows of the data path and the training, held in signoff/hilock.toml:

| Row | Limit | Measured (tt / ss / ff unless one corner) | Source and run | Status |
|---|---|---|---|---|
| sensitivity_floor | 0 errors at 20 mVppd launched, 16 mismatch samples at tt, no trim | 0 errors in 254 bits in each of 16 samples at tt_27C_1v80, eyes at the latch input 222 to 275 mV | sense_floor bench (la with its offset loop, signal detect, schematic, dec_pair extracted, kit mismatch), CI 357a7ef | met |
| offset_droop | at most 2 % over a run of 31 equal bits, both rates | 0.207 / 0.140 / 0.339 % at 1.25 GBd and 0.385 / 0.265 / 0.594 % at 1.0625 GBd, read at the latch input's own eye centre (design note on the droop at the fast corner) | droop bench (schematic, dec_pair extracted), 20 mVppd launched, CI 357a7ef | met |
| offset_droop_errors | 0 errors, both rates | 0 errors in 376 bits at each corner | droop bench (schematic, dec_pair extracted), CI 357a7ef | met |
| signal_detect_assert | at least 4 mVppd | 8 / 6 / 9 mVppd on the cell of the third mismatch attempt | sigdet bench (schematic, dec_pair extracted), CI 357a7ef | met |
| signal_detect_release | at most 20 mVppd | 15 / 19 / 15 mVppd | sigdet bench (schematic, dec_pair extracted), CI 357a7ef | met |
| signal_detect_hysteresis | at least 1 mVppd | 5 / 11 / 4 mVppd (lower bound: release less assert less two 1 mV steps) | sigdet bench (schematic, dec_pair extracted), CI 357a7ef | met |
| signal_detect_assert_mismatch | at least 4 mVppd in each of 16 mismatch samples at tt | 6 to 10 mVppd in 15 samples; sample 9 asserts below the sweep's last step of 4 mVppd and gives no figure | sigdet bench, kit mismatch, CI 357a7ef | missed after three attempts, pending |
| signal_detect_release_mismatch | at most 20 mVppd in each of 16 mismatch samples at tt | 15 to 19 mVppd in the same 15 samples, none from sample 9 | sigdet bench, kit mismatch, CI 357a7ef | missed after three attempts, pending |
| signal_detect_hysteresis_mismatch | at least 1 mVppd in each of 16 mismatch samples at tt | 5 to 8 mVppd in the same 15 samples, none from sample 9 | sigdet bench, kit mismatch, CI 357a7ef | missed after three attempts, pending |
| delay_range_ui | at least 1035 ps at ff | 1168 ps at ff_n40C_1v89 | delay bench biased from the bias block (schematic), CI 357a7ef | met |
| trained_centre | at most 1 step | 0.52 / 0.11 / 1.25 steps (codes 31 / 32 / 31; early / late margins 0.436 / 0.464, 0.443 / 0.449 and 0.476 / 0.418 UI; the lane's filter started where its ring runs at 625 MHz) | lane bench with the training on the model (schematic, dec_pair extracted), CI 357a7ef | missed at ff after three attempts, pending |
| loss_of_lock_words | at most 2048 words | 1310 words, the worst case (dead input, stopped reference and 1 % reference step at each set) | logic bench (RTL with the model) on the three measured parameter sets, CI 357a7ef | met |
| loss_of_lock_false_flags | 0 flags | 0 flags in 100,000 words at +100 and at -100 ppm, each set | logic bench (RTL with the model), CI 357a7ef | met |
| jitter_generation | at most 10 mUI rms, 10 kHz to 20 MHz | 4.94 / 5.31 / 6.36 mUI | model bench (model, ring noise from `make ring-noise` on the schematic ring, white noise only), CI 357a7ef | met |

On the lane step run the transistor lane lost lock on the 50 mV step at ss_95C_1v71 (126 errors in the 328 compared bits, the sampling point 5.10 UI away at the end), as the model predicts.

![Eye at FF1's input, typical corner](doc/img/eye_tt.png)

The eye above is from the CI run of 18cec37, on the first lane's ring with four bands. The drawn decision pair with its supply straps (114.0 um by 35.6 um, Magic script layout/dec_pair.tcl, picture from its GDS):

![Decision pair layout](doc/img/dec_pair_layout.png)

Errors against the bench clock's phase at the three corners, amplifier (schematic) and decision pair (extracted layout) through the channel, 254 bits at each phase, from `make margin-scan` runs of an earlier release (the ring does not enter this bench):

![Clock phase margin scan](doc/img/margin_scan.png)

`signoff/pending`, which CI prints before it signs off, holds what this release does not meet, each with its best figure and reason: ring_supply_sensitivity at the locked and crossed corners (the ring runs on vdd; three attempts are in the design notes), supply_step_ui, which follows from it, the part not built (the ring's regulator), trained_centre at ff (three attempts; the third, the lane's filter started where its ring runs at 625 MHz, took ss from 1.53 to 0.11 steps, and at ff the lane's sampling point still sits about 22 ps from the model's after 1000 settling bits), and the signal detect's three mismatch rows (three attempts; sample 9 still asserts below 4 mVppd). CI 357a7ef took 72.5 minutes of wall time and 443.8 CPU minutes (the sum of every bench's own printed CPU time; one run, sigdet sample 9, printed none), against the aim of 50 minutes and 300 CPU minutes, so the aim is not met; the datasheet's CPU table gives each bench. Its sign-offs ended SIGNOFF OPEN for hilock (36 of 42 rows met, the six others all pending, and 6 of 6 planted faults caught), SIGNOFF OPEN for the crossed corners (the pending supply row) and SIGNOFF PASS for the drawn decision pair, and the jitter budget closed at ss_95C_1v71 (0.394 UI against the 0.931 UI clock phase margin).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machine, which the project needs and does not carry. `signoff run signoff/hilock.toml` builds nothing. It runs the benches named in `signoff/hilock.toml` at the typical, slow and fast corners, holds each figure to the specification's limits, which `signoff/hilock.limits.toml` holds as an exact copy of the locked limits, and plants the project's faults in copies of the project (a slip in the delay line caught by delay_range, a filter resistor at half its length caught by jtf_peaking at the model bench, a checker slip caught by the logic bench, a slip in the ring's start-up detector caught by ring_start at the vco bench, an offset-loop capacitor of a twentieth of its area caught by offset_droop, and a loss-of-lock offset scaled by eight caught by loss_of_lock_words). Beside the locked limits it holds the rows of the data path and the training above, and the project's own rows for the ring (the 531.25 MHz band, start-up, supply sensitivity and temperature), the pump's ratio over mismatch, and the model's supply step and temperature ramp. The lane and model benches at a corner measure the same blocks, so they share those runs through a store of finished decks in build/deck_cache, keyed by each deck's text and the content of every file it includes. It also runs the sense bench's eight mismatch samples, the pump's thirty and the logic's stock flow (`flow/run.sh`), whose bench times the routed block at the kit's slow and fast library corners. `signoff/hilock_dec.toml` signs off the drawn decision pair on its own: DRC in Magic's full rules and the kit's KLayout deck, LVS, the capacitance extraction, the row decision_window at the three corners, and a planted layout slip (a via left out) that LVS must catch. `signoff/hilock_crossed.toml` holds the cases that the crossed corners found, each at its own corner, with the project's own limits, and the ring's rows at the four crossed corners. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The last CI run (fce0434) ended with SIGNOFF OPEN on hilock.toml and hilock_crossed.toml, because the ring's supply row and the model's supply step stand in `signoff/pending`, and SIGNOFF PASS on hilock_dec.toml. This release is therefore not signed off. `signoff run signoff/hilock.toml --release`, which adds the release bars (nothing may be open), would fail on the same two rows and was not run.

## Running it

On a fresh machine with the kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and xschem, ngspice, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD, gcc and `signoff` installed, these two commands work from the repository's root:

| What | Command |
|---|---|
| Run the transistor lane at the typical corner, started from the model's training | `make lane` |
| Build everything and pass the tests | `make test` |

`make lane` netlists the cells, draws the decision pair (`build/layout/dec_pair.gds`), builds the channel, the logic, the training and the model (`build/model/hilock_model`) and the Python environment (`.venv`), and runs `signoff sim signoff/hilock.toml lane --corner tt_27C_1v80`. The bench measures the blocks at the corner, runs the training on the model, and then runs the transistor lane from the band, vctrl and code that the training found. It prints the model's figures, then `errors`, `bits`, `sampling_margin_ui`, `drift_ui`, `latency_ui`, `model_margin_ui`, `margin_error_pct`, `energy_pj_per_bit`, `replay_errors` and `cpu_minutes`, and the rows it holds. The results table gives its CPU time at each corner, block measurements and model included. Any other bench runs the same way (`make bench-delay CORNER=ss_95C_1v71`). `make signoff` runs the whole check, as CI does after the tests (`.ci/run`).

Longer runs stay outside CI and are make targets: `make refloop-run` (the transistor clock path with the reference loop closed, from preset, about 30 CPU minutes), `make margin-scan` (the margin bench at the three corners and doc/img/margin_scan.png, about 20 CPU minutes a corner), `make crossed` (every block bench at the four crossed corners), and `make model-params` (the three corners' parameter sets for the logic bench, in tests/cases). `make sense-scan` (the lowest launched swing at which no mismatch sample of the sense bench errs, about 60 CPU minutes) and `make flow` (the logic through the stock flow into build/flow, about 20 minutes on two cores) also stay outside CI, though CI runs the sense and flow benches themselves. `make jitter-budget` prints the jitter budget from the last `signoff run`'s folders, as CI does. `make cpu-table` prints the CPU time that every bench run of the last sign-off runs printed (`cpu_minutes`), with the totals, as CI does at its end. `make lane-supply-step` runs the transistor lane at ss_95C_1v71 with vdd stepped down by 50 mV in 2 ns after the lane has settled, and prints `errors`, `bits` and `lane_step_ui`, the sampling point's largest move after the step (30 to 40 CPU minutes, outside CI). `make lane-settled` runs the transistor lane at ff_n40C_1v89 with 1000 settling bits in place of 240 and prints the lane bench's figures, trained_centre among them (about 60 CPU minutes, outside CI). `make layout-png` and `make flow-png` draw doc/img/dec_pair_layout.png and doc/img/hilock_ctrl_layout.png from the GDS with the klayout module of `$PYTHON_EXE`. `make la-offset` runs the la bench over 40 mismatch samples at tt_27C_1v80 and writes model/la_offset.txt, three times the residual offset's sigma referred to the pads, which the model takes as la_offset (`LA_OFFSET_SAMPLES` sets the count, outside CI). `make ring-noise` measures the ring's phase noise from its devices' noise at the three corners (one ngspice run a corner, `RING_NOISE_JOBS` corners side by side, about 23 CPU minutes a corner, outside CI) and writes model/vco_noise.txt, which the block measurements read. `make jitter-plots` runs the model bench at the three corners where build/model_runs holds no run yet and draws doc/img/jtf.png and doc/img/jtol.png from its curve files.

The Python packages (numpy, scipy, matplotlib, pytest) are installed from PyPI into `.venv` by `make venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one xschem schematic for each leaf cell |
| spice | the SPICE levels above the cells: `la` (three amplifier stages and the offset loop) and `rx_lane` (the lane, pads to byte) |
| layout | the Magic script that draws the decision pair |
| flow | the script, configuration and constraints that take the logic through the kit's stock OpenROAD flow |
| channel | the channel's RLGC model and its generator |
| rtl | the word-clock logic: gearbox, regs, prbs7_gen, prbs7_chk, freq_det, seq and hilock_ctrl |
| train | the C training, its register header and the DPI bus module |
| model | the real-number model of every block and of the channel, with its top level |
| benches | the ngspice decks of the block benches, and the scripts of the lane, model, margin, sense, droop, signal-detect, ring-noise, logic, flow and reference-loop benches |
| python/hilock | PRBS7, the far-end source, the block measurements for the model, the measurements (bit compare, eye, sampling margin and eye opening, clock phase margin, drift, latency, frequency, lock time, the flow's reports), the jitter budget, and the plots |
| tests | tests of the measurements, the model's parameter reader, the logic and the build; tests/cases holds inputs written by the project, tests/faults the planted faults |
| signoff | the sign-off configurations, the copy of the locked limits, and the pending list |
| doc | the datasheet, the design review table, design notes and plots |

## How the lane bench works

The lane bench (`benches/lane.py`) runs at each corner. It first measures the blocks at that corner (the ring against vctrl in every band with the lane's loads, the pumps, the detector, the filter, the delay lines and the paths between the detector's and the decision clocks, the amplifier, the latch and the channel's pulse response) and writes the model's parameter file. It then runs the model with the real logic and the C training, and takes the band, vctrl and code that the training ended with. One short run of the lane at that start, with the data pump off, times the ring after it has settled (start_freq_error_pct), and the lane starts its filter where the ring runs at 625 MHz, moved by that error over the model's Kvco (lane_start_vctrl_v), as the reference loop leaves it on a die; the loop still places its own phase.

The whole transistor lane then starts with C1 at that moved vctrl, the band and the code set by the logic's drivers, and the data launched 2 ns after the start, a phase fixed by the bench and never aligned to the lane's clock. The loop pulls in for 240 bits (design note on lane settling), and the next 264 bits are decoded from byte0 to byte7 on byte_clk's falling edge and compared with those sent (byte0 is the earliest bit). The bench prints the bit errors and count, the sampling margin (the eye at FF1's input folded on the decision latches' clock, the smaller of the early and late distances), the drift of the sampling point between the first and the last 64 compared bits, the model's sampling margin and the difference in percent of the lane's, and the energy per bit from the supply current over the compared bits. The decoded bytes are replayed through the RTL gearbox and PRBS7 checker in Icarus, which must count no error, and the latency is the lane's pad-to-capture time of the worst byte plus the logic's byte clocks from capture to word.

Behavioural stand-ins for most cells (tests/cases/behavioural) can replace transistor cells with `--behavioural` while you debug the bench. No test or sign-off run uses them.
