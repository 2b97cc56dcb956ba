# Detector line count with the clock buffer replica

With ck_replica and the wire loads in the lane, the detector's line count was chosen again. A short closed-loop run does not show the lock point, because C1 holds its start voltage for microseconds, and any frequency error left in that start is carried by a static phase offset of the proportional path. Two closed-loop runs at the typical corner (count 19), started 0.7 mV apart on C1 and 0.08 UI apart in launch, ended 0.13 UI apart after 300 bits.

The lock point is therefore taken where the detector's net pump current is zero, which is where C1 stops charging. The lane runs its clock path with the data pump off and C1 at the vctrl for 625 MHz, and the run times the data crossings at FF1's input against the decision latches' clock (clkp and clkn inside dec_pair) and the fractions of time that Error and Reference are high. The net drive is 10 uA times the Error fraction less 5 uA times the Reference fraction, as the data pump would deliver it. Two or three launches of the data bracket the zero, and the crossing phase is interpolated there. The slope is 4.4 to 5.9 uA/UI, close to the pd bench's 5.08 uA/UI.

| Corner | Count | Band, vctrl | Data crossings after sampling at zero net drive |
|---|---|---|---|
| tt_27C_1v80 | 19 | 1, 0.7142 V | 0.531 UI |
| tt_27C_1v80 | 18 | 1, 0.7142 V | 0.505 UI |
| ss_95C_1v71 | 18 | 2, 0.7501 V | 0.536 UI |
| ff_n40C_1v89 | 18 | 0, 0.7762 V | 0.487 UI |

One count moves the lock point by 0.026 UI (21 ps) at the typical corner, and 18 loads put the decision latches' clock 4 ps early of the eye centre with the decision line at code 16. With the replica, code 16 stays within 29 ps of the centre at the slow corner (early) and 10 ps at the fast corner (late).

Note that the ring's frequency depends on the data's phase. With the pump off and vctrl held, launching the data 0.1 UI later raised the ring's frequency by 0.1 to 0.6 MHz at the typical and slow corners. The path was not located. The short closed-loop runs are sensitive to it, while the zero of the net drive is not.

With 18 loads, the lane bench (`signoff sim signoff/hilock.toml lane`) carried 264 bits of PRBS7 without error at every corner, with sampling margins of 0.463 UI at the typical corner, 0.465 UI at the slow corner and 0.415 UI at the fast corner. Its runs start with the data centred on the decision clock, and over the compared bits the crossings sat 0.49 UI (typical), 0.50 UI (slow) and 0.54 UI (fast) after the sampling instants, which includes the static offset of C1's start.

## Count for the 63-wire line

The 63-wire line has three more stages and twice the loads, so the count was chosen again. The clock-path deck of the block measurements (python/hilock/blocks.py) ran at each corner with the detector's line at 34 of 63 loads, in the band that the search picks at vmid and at the vctrl for 625 MHz from the committed ring tables. The data crossings after sampling at each code follow from the decision line's table, the detector clock's delay and the detector's zero as the model finds its lock point. The amplifier's delay to the detector's converter and the detector's zero were taken from the committed parameter sets, since neither depends on the line.

| Corner | Band, vctrl | Detector clock after the ring | Code at the eye centre | Line left early of the centre | Line left late of it |
|---|---|---|---|---|---|
| tt_27C_1v80 | 3, 0.7595 V | 1657 ps | 31.3 | 731 ps | 555 ps |
| ss_95C_1v71 | 5, 0.8969 V | 1949 ps | 32.0 | 829 ps | 534 ps |
| ff_n40C_1v89 | 1, 0.9369 V | 1366 ps | 31.0 | 621 ps | 543 ps |

Both lines are the same cell, so one count more or less should move the centre by about one code at every corner (no other count was run). With 34 the centre lies within a code of the middle of the line at all three corners. The centre lies where the decision clock's delay equals the detector clock's less the amplifier's delay and the detector's zero, whatever the UI, so it stays at the same code at 1.0625 GBd. At least 534 ps of line remain on either side of it, more than half a UI of 1.0625 GBd (471 ps), so both edges of the eye fall inside the line at both rates.

Note that the line is longer than a UI of 1.25 GBd, so it also reaches into the eyes one UI either side. The data crossings fall at codes 13.6 and 52.6 (tt), 15.5 and 53.6 (ss) and 10.9 and 53.5 (ff) by the same tables, so the run about the centre is the widest, and the shorter runs below and above it sample the neighbouring bits.

One lane run checked the count at the typical corner, with the start set by hand (band 3, vctrl 0.7595 V, code 31) rather than by the training, and the clock-path deck's table of that corner in a parameter set for the centre error. It carried 264 bits of PRBS7 without error after 240 settling bits, with early and late sampling margins of 0.451 UI each (360.7 and 360.6 ps). With 20.3 ps a step at code 31, centre_error_steps was 0.00. The lane drew 31.2 mW (25.0 pJ/bit) and took 25.8 CPU minutes. No lane ran at the slow or fast corner.
