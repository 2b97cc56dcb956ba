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
