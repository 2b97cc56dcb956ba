# hilock

hilock is a 1.25 GBd NRZ clock-and-data-recovery receiver lane, delivered as IP for the retimer die on the electrical side of an optical module. It takes the data from the module's transimpedance amplifier over a short flex and trace, recovers a 625 MHz half-rate clock from it, and hands 16-bit words to the logic at 78.125 MHz. The data path and the clock loops are transistors on the SKY130 kit (1.8 V). The logic is synthesisable SystemVerilog, the model is real-number SystemVerilog, and the training is written in C.

```
 far end                 | hilock
 PRBS7, 50 ohm a leg     |
 --> channel (4 dB) ---> rx_term --> la --+--> dec_pair (FF1 -> FF2, two phases) --> cml2cmos x2 --> deser 1:8 --> byte0..7, byte_clk
                         |                |        ^ decision clock                                     ^
                         |                +--> cml2cmos --> pd --> cp (up 10 uA, down 5 uA) --> lpf --> vctrl
                         |                                  ^ detector clock                              |
                         |   vco I --> dly_line (th0..th30) --+--> dec_pair, cml2cmos --> deser           |
                         |   vco I --> dly_line (19 of 31) --> cml2cmos --> pd                           |
                         |   vco <--------------------------------------------------------------- vctrl, band
                         |   vbg --> bias --> vbn, pump currents, vcm, vmid
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit e75d333 (2026-12-19), which ran `signoff run signoff/hilock.toml` after the tests. They are simulations of the schematics with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the real-number model is not built yet. The lane compares 264 bits at each corner after 160 bits of settling. That short run proves no low error rate, and ngspice's devices are noiseless in transient.

| Row | Limit | Measured | Corner | Source | Status |
|---|---|---|---|---|---|
| prbs_errors_typical | 0 errors | 0 errors in 264 bits | tt_27C_1v80 | schematic, lane | met |
| prbs_bits_typical | at least 254 bits | 264 bits | tt_27C_1v80 | schematic, lane | met |
| prbs_errors | 0 errors at every corner, extracted decision pair | 0 / 0 / 0 errors in 264 bits each (tt / ss / ff) | every corner | schematic, lane | met on the schematic; the extracted decision pair is not drawn yet |
| prbs_bits | at least 254 bits at every corner | 264 / 264 / 264 (tt / ss / ff) | every corner | schematic, lane | met |
| latency | at most 64 UI, pad to word | not measured | | | unmet: the logic is not built |
| margin_agreement | model within 20 % of transistors | transistors only: sampling margin 0.441 UI | tt_27C_1v80 | schematic, lane | unmet: the model is not built |
| energy_per_bit (stretch) | at most 90 pJ/bit | 20.05 pJ/bit (25.06 mW) | tt_27C_1v80 | schematic, lane | met |
| sensitivity | 0 errors at 60 mVppd, 8 mismatch samples | not measured | | | unmet: the sense bench is not built |
| clock_phase_margin | at least 0.45 UI | not measured | ss_95C_1v71 | | unmet: the margin bench is not built |
| delay_step | at most 40 ps | 28.7 ps | ss_95C_1v71 | schematic, delay bench | met |
| delay_range | at least 480 ps | 623.7 ps | ff_n40C_1v89 | schematic, delay bench | met |
| vco_band | at least 5 % | 12.5 / 8.8 / 11.0 % | tt / ss / ff | schematic, vco bench | met |
| jtf_bandwidth | 1 to 3 MHz | not measured | | | unmet: the model is not built |
| jtf_peaking | at most 0.5 dB | not measured | | | unmet: the model is not built |
| jitter_tolerance | at least 0.2 UIpp | not measured | | | unmet: the model is not built |
| lock_time (stretch) | at most 200 us | not measured | | | unmet: the model is not built |
| logic_failures | 0 | not measured | | | unmet: the logic is not built |
| reset_unknowns | 0 bits | not measured | | | unmet: the logic is not built |
| route_violations | 0 | not measured | | | unmet: the flow script is not written |
| setup_slack | at least 0 ns | not measured | | | unmet: the flow script is not written |
| hold_slack | at least 0 ns | not measured | | | unmet: the flow script is not written |

The lane at every corner starts from its own clock-path runs and the delay code 16, not from codes that training found on the model. The sampling margin is the transistor lane's own figure (the smaller of the early and late distances from the decision latches' clock to the data crossings at FF1's input, over the bits after settling), not a comparison with the model.

The lane bench at each corner (schematic, the same run):

| Corner | Band | Start vctrl (V) | Start frequency (MHz) | Errors | Bits | Early (UI) | Late (UI) | Sampling margin (UI) | Power (mW) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | 0.8062 | 624.805 | 0 | 264 | 0.483 | 0.441 | 0.441 | 25.06 | 20.05 |
| ss_95C_1v71 | 2 | 0.7516 | 624.950 | 0 | 264 | 0.403 | 0.535 | 0.403 | 20.31 | 16.25 |
| ff_n40C_1v89 | 0 | 0.8531 | 624.807 | 0 | 264 | 0.416 | 0.508 | 0.416 | 31.56 | 25.25 |

![Eye at FF1's input, typical corner](doc/img/eye_tt.png)

A row shown as unmet stands in `signoff/pending` with its reason. CI prints that list before it signs off.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machine, which the project needs and does not carry. `signoff run signoff/hilock.toml` builds nothing. It runs the benches named in `signoff/hilock.toml` at the typical, slow and fast corners and holds each figure to the specification's limits, which `signoff/hilock.limits.toml` holds as an exact copy of the locked limits. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of the project today.

## Running it

On a fresh machine with the kit under `$PDK_ROOT`, xschem, ngspice and `signoff` installed, these two commands work from the repository's root:

| What | Command |
|---|---|
| Run the transistor lane at the typical corner | `make lane` |
| Build everything and pass the tests | `make test` |

The whole `.ci/run` took 39 minutes on 8 cores (90 CPU minutes), most of it the lane at the fast corner. `make lane` netlists the cells, builds the channel and the Python environment (`.venv`), and runs `signoff sim signoff/hilock.toml lane --corner tt_27C_1v80`. It takes about 25 CPU minutes at the typical corner and longer at the fast corner. Any other bench runs the same way (`make bench-delay CORNER=ss_95C_1v71`). `make signoff` runs the whole check, as CI does after the tests (`.ci/run`).

The Python packages (numpy, scipy, matplotlib, pytest) are installed from PyPI into `.venv` by `make venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one xschem schematic for each leaf cell |
| spice | the SPICE levels above the cells: `la` (three amplifier stages) and `rx_lane` (the lane, pads to byte) |
| channel | the channel's RLGC model and its generator |
| benches | the ngspice decks of the block benches and the lane bench script |
| python/hilock | PRBS7, the far-end source, and the measurements (bit compare, eye and sampling margin, frequency) |
| tests | tests of the measurements and the channel; tests/cases holds inputs written by the project |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc | the datasheet, the design review table, design notes and plots |

## How the lane bench works

The lane bench (`benches/lane.py`) runs at each corner. It first runs the lane's own clock path with the data pump off and C1 held at a trial vctrl, and times the ring (over 12 periods while it chooses the band and the slope, over 32 periods for the final vctrl). It measures band 1 at vmid and steps one band at a time toward 625 MHz until a band is within 4 % or the target is bracketed, and keeps the band nearest 625 MHz among those measured, as the sequencer does. It then finds the vctrl for 625 MHz by Newton steps on the first measured slope, to within 0.04 %. The last clock-path run also times the data's crossings at FF1's input against the decision clock, and the launch of the data is moved so that the crossings fall midway between the decision latches' sampling instants. The bench then starts C1 at that vctrl, sets the delay code, and runs the whole transistor lane with PRBS7 from the far end through the channel, from the same start as the clock-path run. The first 160 bits settle the phase, and 264 bits after them are decoded from byte0 to byte7 on byte_clk's falling edge and compared with those sent. byte0 is the earliest bit of a byte. It prints the bit errors and count, the sampling margin (the eye at FF1's input folded on the decision clock's sampling edge), and the energy per bit from the supply current over the compared bits.

Behavioural stand-ins for most cells (tests/cases/behavioural) can replace transistor cells with `--behavioural` while you debug the bench. They were used to bring the bench up, and no test or sign-off run uses them.

Until the real-number model exists, the starting vctrl and band come from these clock-path runs and the code is fixed, instead of coming from the logic's training on the model. This is listed as pending (`model_codes`).
