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
