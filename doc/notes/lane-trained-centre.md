# Trained code against the transistor lane's eye centre

The training finds both edges of the error-free window on the model and centres the code in delay from the line's delay-per-code table. The transistor lane then starts from that code, and the lane bench prints centre_error_steps: half the difference of the lane's early and late sampling margins, over the decision line's step at the trained code.

At tt_27C_1v80 (lane bench with the training on the model, outside CI) the training chose code 32 in the window 17 to 49, and the lane had 0 errors in 264 bits with margins of 0.476 UI early and 0.423 UI late. Half the difference is 21.2 ps, and the line's step at code 32 is 19.8 ps, so the code sits 1.09 steps from the centre, against the row's 1 step.

The cause is the model's eye, not the search: the model's window edges sit about 21 ps off the transistor lane's, so the centre in delay on the model lands one step late of the lane's centre. The model's margin at the same corner is 0.451 UI against the lane's 0.423 UI (6.7 %), within the 20 % agreement row but wider than the step. The next attempts are the model's latch aperture and the converter delays taken at the trained code rather than at code 32, or one lane run at the trained code and one step either side at bring-up, which costs CPU time.

## Second attempt: the signal detect on the amplifier in the block measurements

The amplifier's block measurement (la deck) loaded its output with the decision pair and the detector's converter but not with the signal detect, whose 20.5 fF a side the lane carries. The la deck now takes the signal detect from the lane's netlist with its wire loads. At ss_95C_1v71 (lane bench outside CI, on the commit after 7d1146b that added the load) the training still chose code 32 in the window 19 to 49, the model's margin moved from 0.464 to 0.463 UI, and the lane gave 0 errors in 264 bits with margins of 0.488 early and 0.406 late UI, so centre_error_steps stayed 1.53. The load is right to carry, and the row is still missed. At tt, the CI run of c5d051d then trained code 31 in the window 17 to 48 (the model's late edge moved in by one code with the load), and the lane gave margins of 0.452 early and 0.447 late UI, 0.08 steps from the centre; ff stayed at code 31 and 0.69 steps. So the row is now missed at ss alone.

## What the lane's instants show

Folding the lane's latch input on each of the two sampling phases (the rising and the falling crossings of the decision pair's clock) separates three terms.

| Term | tt_27C_1v80 | ss_95C_1v71 |
|---|---|---|
| Model, instants after the data crossings (mean) | 417.0 ps | 404.9 ps |
| Lane, instants after the data crossings (mean of both phases) | 422.9 ps | 434.3 ps |
| Lane, offset from the eye centre, rising phase | +38.8 ps | +50.1 ps |
| Lane, offset from the eye centre, falling phase | +4.3 ps | +15.8 ps |
| Lane, high time of the sampling clock | 767.7 ps | not read |

The two phases sit about 34 ps apart: the sampling clock's duty cycle is off by about 32 ps at the dec_pair's internal clock. That narrows the lane's eye against the model's by about the same amount, but it moves both edges of the window alike, so it is not the centre error.

In the tt run of the first attempt (code 32), the model and the lane placed the mean instant within 6 ps of each other. The rest is the window's quantisation: from the model's own margins at code 32 (388 and 361 ps, aperture 72 ps), the model's failing edges lie at about 1048 and 1725 ps of delay, so its eye centre is at 1387 ps, nearer code 31 (1378.9 ps) than code 32 (1400.3 ps). The training sees only the last clean codes (17 at 1063.8 ps and 49 at 1724.7 ps), whose middle is 1394 ps, so it chose 32. The early edge lost 16 ps to the step and the late edge less than 1 ps. With the signal detect's load in the block measurements the late edge moved in by one code and the training chose 31, which shows how close to a code boundary the tt window lies.

At ss the lane's mean instant sits 29 ps later than the model's, which alone is 1.35 steps of 21.6 ps. The model places the instant from the data's delay to the detector, the detector's measured zero and the two lines' delays (data_pd + UI/2 + pd_zero + dly_dec[code] - dly_pd). Which of these differs from the lane at ss has not been traced. The lane's drift over its compared bits at ss is -0.0085 UI, so part of the 29 ps may be pull-in that had not ended.

## Trace of the timing terms at ss

A second lane run at ss_95C_1v71, outside CI and with the same start (band 5, code 32), wrote the detector's converted data (dc), its clock (ckpd) and the decision clock as well. Over the compared bits, each term of the model's placement against the lane:

| Term | Model | Lane |
|---|---|---|
| Latch input crossing to the converted data's crossing (data_pd) | 289.9 ps | 290.5 ps (287.6 to 293.2) |
| Converted data's crossing to the detector's clock edge (UI/2 + pd_zero) | 454.5 ps | 486.6 ps (425.7 to 538.5) |
| Detector's clock edge to the sampling clock's crossing (dly_dec[32] - dly_pd, modulo one UI) | 460.5 ps | 457.7 ps |

The data path and the two clock paths agree within 3 ps. The 29 ps lies in the detector's lock point: the transistor detector and pump settle with the detector's clock 32 ps later after the data's crossing than the model's measured zero puts it. The pd block measurement drives the detector's converter with clean 100 ps data edges from 400 ohm and a pulse clock into the replica, while in the lane the converter sees the amplifier's slower edges with their pattern spread and the replica sees the detector line's output. The lane's drift of -0.0085 UI over its compared bits means up to about 7 ps of the 32 may be pull-in that had not ended.

In the CI run of c5d051d the amplifier's output at ss carried 757 mVppd about 1.52 V with rising edges of 100 ps from 20 to 80 %, close to the pd deck's 0.8 Vppd about vdd - 0.2 V with 100 ps ramps, so the data's edges alone are unlikely to hold the 32 ps. What differs more is the pattern spread of the lane's crossings (the pd deck's data has none), the replica's clock from the detector line instead of a pulse source, and the ripple that the data pump leaves on vctrl within each bit.

Next attempts: the pd block measurement driven by the amplifier through the channel and clocked through the detector line, so that pd_zero is the lock point the lane sees, and error counts at the first failing code on each side to place the window's edges within a step.

## Third attempt: the lane starts where its ring runs at 625 MHz

The lane bench started the loop filter at the vctrl that the training left on the model. At ss_95C_1v71 the lane's ring, timed with the data pump off after it had settled (from 32 ns on), ran at 624.66 MHz there, 0.055 % slow: the model's ring table, scaled by the clock deck's loaded ring, puts 625 MHz 3.4 mV low of the lane's (the bench's start_freq_error_pct, timed from 8 ns on while the ring still settled from its kick, read -0.090 %). At tt it ran 0.024 % slow (624.850 MHz) and at ff 0.016 % fast (625.102 MHz).

A ring that starts off frequency leaves the loop with a slow tail. With the filter's zero at R C1 = 9.70 kohm x 224 pF = 2.18 us and a loop bandwidth of 2.19 MHz at ss (1.65 us at tt, 1.22 us at ff), the phase error after a fractional frequency step e is about e / (2 pi f_bw), decaying with R C1: 0.055 % gives 40 ps, and about 32 ps remain over the compared bits, 240 to 504 bits in. The lane's sampling track showed it: the data crossings moved from 0.33 UI after sampling at bit 16 to 0.46 UI at bit 400, and vctrl was still falling by 13 mV/us between 300 and 400 ns. So the 29 ps that the trace put in the detector's lock point was the loop's tail, not the detector: over the same compared bits the detector's error pulses were high 29.5 % of the time against 26.8 % in the pd deck at its zero, with its reference pulses at 50.2 and 49.5 %, the net up current that carries C1 up to the lock point, not a different zero.

A real die starts its data loop where the reference loop leaves it, with the ring at 4 x 156.25 MHz. The lane bench now times the ring at the model's vctrl with the data pump off first (from 32 ns on, 16 periods), moves vctrl by the frequency error over the model's Kvco (at most the 25 mV over which that Kvco is measured, else the bench fails), and starts C1 and vctrl there. The data is still launched at a fixed time, and the loop still places its own phase. It costs the clock run's time ahead of the lane, about 3 CPU minutes at ss, since the two no longer run side by side.

Two lane runs at ss_95C_1v71 outside CI, with the start given by hand (band 5, code 32, the ss parameter set of the CI run of c5d051d's bench), on commit acd004c's bench:

| Start vctrl | Ring, pump off, 8 to 64 ns | Errors in 264 bits | Margins early / late | Drift | centre_error_steps |
|---|---|---|---|---|---|
| 0.8963 V (the model's, CI c5d051d) | 624.44 MHz | 0 | 0.488 / 0.406 UI | -0.0085 UI | 1.53 |
| 0.8998 V (corrected by 3.5 mV at 101.7 MHz/V) | 624.80 MHz | 0 | 0.437 / 0.454 UI | -0.0137 UI | 0.32 |
| 0.8986 V (the lane's mean vctrl at 300 to 400 ns before) | 624.68 MHz | 0 | 0.457 / 0.437 UI | -0.0109 UI | 0.37 |

The two started runs sit on either side of the centre, so the lane's own lock point lies between them, and the correction from the pump-off ring lands within 0.32 steps. The drift that remains over the compared bits is the phase step's own slow part (about 1 / (2 pi f_bw R C1) of the start's phase error), not a frequency error.

With the start in the bench (commit after acd004c), the lane bench with the training on the model at each corner, outside CI and one corner at a time, gave:

| Corner | Code | Ring, pump off, from 32 ns | Start move | Margins early / late | Drift | centre_error_steps | margin_agreement |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 31 | 624.850 MHz | +1.01 mV | 0.436 / 0.464 UI | -0.0015 UI | 0.52 | 5.2 % |
| ss_95C_1v71 | 32 | 624.676 MHz | +3.18 mV | 0.443 / 0.449 UI | -0.0132 UI | 0.11 | 4.5 % |
| ff_n40C_1v89 | 31 | 625.102 MHz | -0.61 mV | 0.476 / 0.418 UI | +0.0158 UI | 1.25 | 12.5 % |

The clean-clone CI run of 357a7ef gave the same figures at the three corners. So ss and tt meet the row and ff, which read 0.69 steps from the model's start, now misses it. Two terms of the bench's start were looked at first. At ff the ring ran 0.016 % fast, so the old start's tail was small there and of the other sign. And the far end launches at a fixed 2 ns, so the data's crossings sat 0.84 UI after the sampling instants at bit 16 against about 0.50 at lock, a step of 0.34 UI. A type-II loop with its zero well below its bandwidth returns from a phase step fast, over about 1 / (2 pi f_bw), and then overshoots by about the step over (2 pi f_bw R C1), which decays with R C1 only: 0.34 / (2 pi x 2.84 MHz x 1.22 us) = 0.34 / 22 = 0.016 UI, 12 ps at ff, where a step at code 31 is 18.7 ps. At ss the step was 0.16 UI the other way, and the same term gives 0.16 / 30 = 0.0053 UI, which the ss track shows (0.508 UI at bit 400, 0.503 at the end).

Two more lanes at ff, outside CI, with the model's start given by hand (band 1, 0.9371 V, code 31) and so the same filter start, test that term. Launched at 1.728 ns instead of 2 ns (a debugging option of the bench; a step of about 0.04 UI), the lane read 0.458 early and 0.434 late UI and centre_error_steps 0.53, but its track was still falling at the end (0.491 UI at bit 400, 0.478 at bit 496). Launched at 2 ns with 1000 settling bits in place of 240 (`make lane-settled` runs the same case from the model's own start; this run took 58.2 CPU minutes), the lane had 0 errors in 264 bits with margins of 0.473 early and 0.422 late UI, drift -0.0027 UI and centre_error_steps 1.09, and its track, between 0.456 and 0.487 UI from bit 400 to bit 1232 with the pattern's ripple, rose by about 0.009 UI over those bits on a straight-line fit (its standard error about 0.005 UI). Its mean there, 0.470 UI, lies about 22 ps from the model's 0.497 UI (402.6 ps of sampling after the crossings). An exponential with ff's R C1 through that rise would end near 0.487 UI, 8 ps from the model's, so part of the miss may still be the tail of the start; a placement error of the model at ff, of the kind the trace at ss first suggested, would hold the rest. These runs do not tell the two apart. After three attempts the row stays pending at ff with its best figures; the next steps are a longer lane at ff and the trace of the timing terms at ff (the detector's converted data and clock probed in a lane run).
