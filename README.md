# hilock

hilock is a 1.25 GBd NRZ clock-and-data-recovery receiver lane, delivered as IP for the retimer die on the electrical side of an optical module. It takes the data from the module's transimpedance amplifier over a short flex and trace, recovers a 625 MHz half-rate clock from it, and hands 16-bit words to the logic at 78.125 MHz. The data path and both clock loops are transistors on the SKY130 kit (1.8 V). The word-clock logic is synthesisable SystemVerilog, the training that drives it is C, and a real-number SystemVerilog model of every block runs both. The lane trains itself: the logic chooses the ring's band, locks it to the reference, hands over to the data loop and centres the decision clock's delay code, and the transistor lane starts from what the logic found on the model at the same corner.

```
 far end                 | hilock
 PRBS7, 50 ohm a leg     |
 --> channel (4 dB) ---> rx_term --> la --+--> dec_pair (FF1 -> FF2, two phases) --> cml2cmos x2 --> deser 1:8 --> byte0..7, byte_clk --> logic --> word[15:0]
                         |                |        ^ decision clock                                     ^                                      78.125 MHz
                         |                +--> cml2cmos --> pd --> cp (up 10 uA, down 5 uA) --> lpf (preset to vmid) --> vctrl
                         |                                  ^ detector clock                                            ^   |
                         |   vco I --> dly_line (th0..th30) --+--> dec_pair, cml2cmos --> deser                          |   |
                         |   vco I --> dly_line (18 of 31) --> ck_replica --> cml2cmos --> pd                          |   |
                         |   vco Q --> cml2cmos --> div4 --> pfd <-- ref_clk 156.25 MHz   --> cp_ref (ref_en) ----------+   |
                         |   vco <---------------------------------------------------------------------------- vctrl, band
                         |   vbg --> bias --> vbn, pump currents, vcm, vmid (buffered)
                         |   logic: band, th0..th30, preset, ref_en, data_en; C training on the register bus
```

## Results

The figures below come from the clean-clone CI run of commit 18cec37 (2026-12-20), which ran the tests and then `signoff run` on signoff/hilock.toml, signoff/hilock_dec.toml and signoff/hilock_crossed.toml, and the jitter budget on the sign-off run's folders. The decision pair is drawn, and every bench that uses it (the lane, the margin and sense benches, the model's block measurements and the decision bench) simulates its extracted layout (capacitance only). Every other block is a schematic with estimated wire loads, and the model figures come from the real-number model with parameters measured on those circuits at the same corner. At each corner the lane starts from the band, vctrl and code that the C training found on the model, pulls in for 300 bits and compares the next 264. That short run proves no low error rate, and ngspice's devices are noiseless in transient.

| Row | Limit | Measured (tt / ss / ff unless one corner) | Source | Status |
|---|---|---|---|---|
| prbs_errors_typical | 0 errors | 0 errors in 264 bits at tt_27C_1v80 | lane, extracted decision pair | met |
| prbs_bits_typical | at least 254 bits | 264 bits at tt_27C_1v80 | lane, extracted decision pair | met |
| prbs_errors | 0 errors at every corner, extracted decision pair | 0 / 0 / 0 errors in 264 / 264 / 264 bits | lane, extracted decision pair | met |
| prbs_bits | at least 254 bits at every corner | 264 / 264 / 264 | lane, extracted decision pair | met |
| latency | at most 64 UI, pad to word | 28.4 / 28.7 / 28.2 UI | lane plus RTL cycles | met |
| margin_agreement | model within 20 % of transistors | 1.4 / 2.3 / 2.5 % (model 0.452 / 0.421 / 0.459 UI, lane 0.446 / 0.411 / 0.448 UI) | model against the lane | met |
| energy_per_bit (stretch) | at most 90 pJ/bit at tt | 23.22 pJ/bit (29.03 mW) at tt_27C_1v80 | lane, extracted decision pair | met |
| sensitivity | 0 errors at 60 mVppd launched, 8 mismatch samples | 0 errors in 254 bits in each of 8 samples at tt_27C_1v80; eye at the latch input 519 to 634 mV | sense bench: la schematic, dec_pair extracted layout, kit mismatch | met |
| clock_phase_margin | at least 0.45 UI at ss | 0.931 UI at ss_95C_1v71 (window 100 to 845 ps, 5 ps bisection, 254 bits a phase) | margin bench: la schematic, dec_pair extracted layout | met |
| decision_window (signoff/hilock_dec.toml) | at least 0.8 UI at every corner | 0.969 / 0.969 / 0.977 UI (775.0 / 775.0 / 781.3 ps, 12.5 ps resolution) | decision bench on the extracted layout, 100 mVppd from 400 ohm a side | met |
| delay_step | at most 40 ps at ss | 28.6 ps at ss_95C_1v71 | delay bench, loaded by the extracted decision pair | met |
| delay_range | at least 480 ps at ff | 622.8 ps at ff_n40C_1v89 | delay bench, loaded by the extracted decision pair | met |
| vco_band | at least 5 % | 10.1 / 7.8 / 13.0 % | schematic, vco bench | met |
| jtf_bandwidth | 1 to 3 MHz | 2.82 / 2.60 / 2.86 MHz | model | met |
| jtf_peaking | at most 0.5 dB | 0.29 / 0.26 / 0.36 dB | model | met |
| jitter_tolerance | at least 0.2 UIpp | 0.62 / 0.50 / 0.61 UIpp (estimate at 1e-12 with 0.01 UI rms random jitter) | model | met |
| lock_time (stretch) | at most 200 us | 113.7 / 105.0 / 110.0 us | model with the C training | met |
| logic_failures | 0 | 0 failed cases (9 cases at each of three corners' parameters) | logic bench on the model | met |
| reset_unknowns | 0 bits | 0 bits | Icarus reset test | met |
| route_violations | 0 | 0 (router, final DRC, antenna) | flow bench, routed logic | met |
| setup_slack | at least 0 ns | 0.131 ns (slow library corner; 1.670 ns fast) | flow bench, routed logic, 5 % derate | met |
| hold_slack | at least 0 ns | 0.165 ns (fast library corner; 0.340 ns slow) | flow bench, routed logic, 5 % derate | met |

The lane bench at each corner (extracted decision pair, every other block a schematic, the same run):

| Corner | Band, vctrl (V), code from the model | Start frequency error | Errors in bits | Early / late (UI) | Sampling margin, lane / model (UI) | Drift (UI) | Latency (UI) | Power (mW) | Energy (pJ/bit) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1, 0.7016, 16 | -0.039 % | 0 in 264 | 0.497 / 0.446 | 0.446 / 0.452 | +0.0025 | 28.4 | 29.03 | 23.22 | 31.2 |
| ss_95C_1v71 | 2, 0.7353, 17 | -0.048 % | 0 in 264 | 0.524 / 0.411 | 0.411 / 0.421 | -0.0012 | 28.7 | 23.29 | 18.63 | 29.7 |
| ff_n40C_1v89 | 0, 0.7832, 15 | -0.011 % | 0 in 264 | 0.448 / 0.491 | 0.448 / 0.459 | +0.0166 | 28.2 | 36.84 | 29.48 | 35.8 |

The model bench at each corner (model, the same run):

| Corner | Band, code, vctrl (V) | jtf bandwidth (MHz) | jtf peaking (dB) | jtol (UIpp) | Lock (us) | Sampling margin (UI) | Block measurements (CPU min) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1, 16, 0.7016 | 2.82 | 0.29 | 0.621 | 113.7 | 0.452 | 9.4 |
| ss_95C_1v71 | 2, 17, 0.7353 | 2.60 | 0.26 | 0.498 | 105.0 | 0.421 | 9.0 |
| ff_n40C_1v89 | 0, 15, 0.7832 | 2.86 | 0.36 | 0.609 | 110.0 | 0.459 | 10.5 |

![Eye at FF1's input, typical corner](doc/img/eye_tt.png)

The drawn decision pair (114.0 um by 35.6 um, Magic script layout/dec_pair.tcl, picture from its GDS):

![Decision pair layout](doc/img/dec_pair_layout.png)

Errors against the bench clock's phase at the three corners, amplifier (schematic) and decision pair (extracted layout) through the channel, 254 bits at each phase. The slow corner's scan is the margin bench's run that is held as clock_phase_margin; the plot comes from `make margin-scan` runs outside CI, one a corner:

![Clock phase margin scan](doc/img/margin_scan.png)

Every row of the specification is met. `signoff/pending`, which CI prints before it signs off, holds one item of the project's own: the ring's band coverage at a crossed corner outside the specification's three (ff, 95 C, 1.71 V with low R and C, 2.6 % against 5 %), with its analysis and the attempt in the design notes. The whole `.ci/run` of 18cec37 took 67 minutes on 8 cores, against an aim of 30, with the three sign-off runs sharing the cores and, for its first 40 minutes, another CI run and two lane runs outside it on the same machine. It passed 348 tests, ended with SIGNOFF PASS for hilock (19 of 19 rows, all three planted faults caught), SIGNOFF PASS for the drawn decision pair (DRC, LVS, extraction, decision_window at three corners, and the layout slip caught by LVS) and SIGNOFF PASS for the crossed cases, printed a jitter budget that closes at the slow corner, and exited 0.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machine, which the project needs and does not carry. `signoff run signoff/hilock.toml` builds nothing. It runs the benches named in `signoff/hilock.toml` at the typical, slow and fast corners, holds each figure to the specification's limits, which `signoff/hilock.limits.toml` holds as an exact copy of the locked limits, and plants the project's faults in copies of the project (a slip in the delay line caught by delay_range, a filter resistor at half its length caught by jtf_peaking at the model bench, a checker slip caught by the logic bench, and a slip in the ring's start-up detector caught by ring_start at the vco bench). Beside the locked limits it holds the project's own rows for the ring (the 531.25 MHz band, start-up, supply sensitivity and temperature), the pump's ratio over mismatch, and the model's supply step and temperature ramp. It also runs the sense bench's eight mismatch samples, the pump's thirty and the logic's stock flow (`flow/run.sh`), whose bench times the routed block at the kit's slow and fast library corners. `signoff/hilock_dec.toml` signs off the drawn decision pair on its own: DRC in Magic's full rules and the kit's KLayout deck, LVS, the capacitance extraction, the row decision_window at the three corners, and a planted layout slip (a via left out) that LVS must catch. `signoff/hilock_crossed.toml` holds the cases that the crossed corners found, each at its own corner, with the project's own limits, and the ring's rows at the four crossed corners. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The last CI run ended with SIGNOFF PASS on all three configurations. `signoff run signoff/hilock.toml --release`, which adds the release bars (nothing may be open), was tried once, in the clean clone of that CI run after it ended: SIGNOFF PASS, 19 of 19 rows and 3 of 3 faults, every figure equal to the CI run's, in 50 minutes with the machine to itself.

## Running it

On a fresh machine with the kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and xschem, ngspice, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD, gcc and `signoff` installed, these two commands work from the repository's root:

| What | Command |
|---|---|
| Run the transistor lane at the typical corner, started from the model's training | `make lane` |
| Build everything and pass the tests | `make test` |

`make lane` netlists the cells, draws the decision pair (`build/layout/dec_pair.gds`), builds the channel, the logic, the training and the model (`build/model/hilock_model`) and the Python environment (`.venv`), and runs `signoff sim signoff/hilock.toml lane --corner tt_27C_1v80`. The bench measures the blocks at the corner, runs the training on the model, and then runs the transistor lane from the band, vctrl and code that the training found. It prints the model's figures, then `errors`, `bits`, `sampling_margin_ui`, `drift_ui`, `latency_ui`, `model_margin_ui`, `margin_error_pct`, `energy_pj_per_bit`, `replay_errors` and `cpu_minutes`, and the rows it holds. The results table gives its CPU time at each corner, block measurements and model included. Any other bench runs the same way (`make bench-delay CORNER=ss_95C_1v71`). `make signoff` runs the whole check, as CI does after the tests (`.ci/run`).

Longer runs stay outside CI and are make targets: `make refloop-run` (the transistor clock path with the reference loop closed, from preset, about 30 CPU minutes), `make margin-scan` (the margin bench at the three corners and doc/img/margin_scan.png, about 20 CPU minutes a corner), `make crossed` (every block bench at the four crossed corners), and `make model-params` (the three corners' parameter sets for the logic bench, in tests/cases). `make sense-scan` (the lowest launched swing at which no mismatch sample of the sense bench errs, about 60 CPU minutes) and `make flow` (the logic through the stock flow into build/flow, about 20 minutes on two cores) also stay outside CI, though CI runs the sense and flow benches themselves. `make jitter-budget` prints the jitter budget from the last `signoff run`'s folders, as CI does. `make cpu-table` prints the CPU time that every bench run of the last sign-off runs printed (`cpu_minutes`), with the totals, as CI does at its end. `make lane-supply-step` runs the transistor lane at ss_95C_1v71 with vdd stepped down by 50 mV in 2 ns after the lane has settled, and prints `errors`, `bits` and `lane_step_ui`, the sampling point's largest move after the step (30 to 40 CPU minutes, outside CI). `make layout-png` and `make flow-png` draw doc/img/dec_pair_layout.png and doc/img/hilock_ctrl_layout.png from the GDS with the klayout module of `$PYTHON_EXE`.

The Python packages (numpy, scipy, matplotlib, pytest) are installed from PyPI into `.venv` by `make venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one xschem schematic for each leaf cell |
| spice | the SPICE levels above the cells: `la` (three amplifier stages) and `rx_lane` (the lane, pads to byte) |
| layout | the Magic script that draws the decision pair |
| flow | the script, configuration and constraints that take the logic through the kit's stock OpenROAD flow |
| channel | the channel's RLGC model and its generator |
| rtl | the word-clock logic: gearbox, regs, prbs7_gen, prbs7_chk, freq_det, seq and hilock_ctrl |
| train | the C training, its register header and the DPI bus module |
| model | the real-number model of every block and of the channel, with its top level |
| benches | the ngspice decks of the block benches, and the scripts of the lane, model, margin, sense, logic, flow and reference-loop benches |
| python/hilock | PRBS7, the far-end source, the block measurements for the model, the measurements (bit compare, eye, sampling margin and eye opening, clock phase margin, drift, latency, frequency, lock time, the flow's reports), the jitter budget, and the plots |
| tests | tests of the measurements, the model's parameter reader, the logic and the build; tests/cases holds inputs written by the project, tests/faults the planted faults |
| signoff | the sign-off configurations, the copy of the locked limits, and the pending list |
| doc | the datasheet, the design review table, design notes and plots |

## How the lane bench works

The lane bench (`benches/lane.py`) runs at each corner. It first measures the blocks at that corner (the ring against vctrl in every band with the lane's loads, the pumps, the detector, the filter, the delay lines and the paths between the detector's and the decision clocks, the amplifier, the latch and the channel's pulse response) and writes the model's parameter file. It then runs the model with the real logic and the C training, and takes the band, vctrl and code that the training ended with. One short clock-path run of the lane at that start, with the data pump off, times the ring (start_freq_error_pct).

The whole transistor lane then starts with C1 at the model's vctrl, the band and the code set by the logic's drivers, and the data launched 2 ns after the start, a phase fixed by the bench and never aligned to the lane's clock. The loop pulls in for 240 bits (design note on lane settling), and the next 264 bits are decoded from byte0 to byte7 on byte_clk's falling edge and compared with those sent (byte0 is the earliest bit). The bench prints the bit errors and count, the sampling margin (the eye at FF1's input folded on the decision latches' clock, the smaller of the early and late distances), the drift of the sampling point between the first and the last 64 compared bits, the model's sampling margin and the difference in percent of the lane's, and the energy per bit from the supply current over the compared bits. The decoded bytes are replayed through the RTL gearbox and PRBS7 checker in Icarus, which must count no error, and the latency is the lane's pad-to-capture time of the worst byte plus the logic's byte clocks from capture to word.

Behavioural stand-ins for most cells (tests/cases/behavioural) can replace transistor cells with `--behavioural` while you debug the bench. No test or sign-off run uses them.
