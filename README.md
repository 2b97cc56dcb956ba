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
                         |   vco I --> dly_line (16 of 31) --> cml2cmos --> pd                           |
                         |   vco <--------------------------------------------------------------- vctrl, band
                         |   vbg --> bias --> vbn, pump currents, vcm, vmid
```

## Results

The figures below come from the transistor lane and the block benches, on schematics with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the real-number model is not built yet. Every run was made by `signoff run signoff/hilock.toml` in CI on a clean clone, unless the table says otherwise.

RESULTS_TABLE

A row shown as unmet stands in `signoff/pending` with its reason. CI prints that list before it signs off.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machine, which the project needs and does not carry. `signoff run signoff/hilock.toml` builds nothing. It runs the benches named in `signoff/hilock.toml` at the typical, slow and fast corners and holds each figure to the specification's limits, which `signoff/hilock.limits.toml` holds as an exact copy of the locked limits. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of the project today.

## Running it

On a fresh machine with the kit under `$PDK_ROOT`, xschem, ngspice and `signoff` installed, these two commands work from the repository's root:

| What | Command |
|---|---|
| Run the transistor lane at the typical corner | `make lane` |
| Build everything and pass the tests | `make test` |

`make lane` netlists the cells, builds the channel and the Python environment (`.venv`), and runs `signoff sim signoff/hilock.toml lane --corner tt_27C_1v80`. It takes about 20 CPU minutes. Any other bench runs the same way (`make bench-delay CORNER=ss_95C_1v71`). `make signoff` runs the whole check, as CI does after the tests (`.ci/run`).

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

The lane bench (`benches/lane.py`) runs at each corner. It first runs the lane's own clock path with the data pump off and C1 held at a trial vctrl, and times the ring over 32 periods. It measures band 1 at vmid and steps one band at a time toward 625 MHz until a band is within 4 % or the target is bracketed, and keeps the band nearest 625 MHz among those measured, as the sequencer does. It then finds the vctrl for 625 MHz by Newton steps on the first measured slope, to within 0.04 %. The last clock-path run also times the data's crossings at FF1's input against the decision clock, and the launch of the data is moved so that the crossings fall midway between sampling instants. The bench then starts C1 at that vctrl, sets the delay code, and runs the whole transistor lane with PRBS7 from the far end through the channel, from the same start as the clock-path run. The first 160 bits settle the phase, and 264 bits after them are decoded from byte0 to byte7 on byte_clk's falling edge and compared with those sent. byte0 is the earliest bit of a byte. It prints the bit errors and count, the sampling margin (the eye at FF1's input folded on the decision clock's sampling edge), and the energy per bit from the supply current over the compared bits.

Until the real-number model exists, the starting vctrl and band come from these clock-path runs and the code is fixed, instead of coming from the logic's training on the model. This is listed as pending (`model_codes`).
