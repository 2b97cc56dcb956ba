# Droop bench at the fast corner on the merged lane

## Failure

In the CI run of df38bb7 the droop bench read 75.95 % at 1.25 GBd and 42.06 % at 1.0625 GBd at ff_n40C_1v89, with 0 errors in both runs, against the offset_droop row's 2 %. At tt and ss the same run read 0.17 and 0.09 % at 1.25 GBd and 0.37 and 0.25 % at 1.0625 GBd. Before the merge, the bench on its own branch (31-wire delay line) read 0.350 % and 0.567 % at ff.

## Cause

The bench read the latch input (v(dp) - v(dn)) at the zero crossings of the latches' own clock (v(xdec.clkp) - v(xdec.clkn)). Its bench clock kept the 582.5 ps phase that the sense bench used on the 31-wire line, while the sense bench moved to 775 ps for the 63-wire line at code 32. A branch run of the old bench at ff_n40C_1v89 (`signoff sim signoff/hilock.toml droop --corner ff_n40C_1v89`) repeated the CI figures, 75.953 % and 42.065 % with 0 errors. Its waveforms show the latch clock crossing at 184 to 194 ps into the UI from the launch at 1.25 GBd, while the latch input crosses zero between 178 and 254 ps. Every instant therefore sat inside the spread of the data crossings, and each bit after a transition was read on its edge. The run of 31 ones read 186, 203 and then 218.6 mV through the run, and 52.6 mV at its last bit, half way down the falling edge that follows the run. That last level, not the loop, gave the 75.95 %. At 1.0625 GBd the last bit read 126 mV for the same reason.

The errors stayed at 0, which suggests that the decision pair's effective sampling instant lies away from its clock's zero crossing. With this line the margin bench's error-free window at tt spans 400 to 1150 ps of bench clock phase, and 582.5 ps lies inside it. The window at ff was not measured.

## Fix

The droop is now read at the latch input's own eye centre (python/hilock/droop.py, eye_centre and centre_instants). Every zero crossing of the latch input over the compared bits is folded on the UI, and the middle of the widest gap between folded crossings is taken as the centre. The bench reads one level a UI at that point. It fails when there are fewer than 8 crossings or when the widest gap is less than a quarter of a UI. The decision pair's clock, and so the error count, stays where the bench clock puts it. The bench logs the eye centre and the latch clock's distance from it at each rate.

## Figures

Branch runs with the fix, one corner a run (`signoff sim signoff/hilock.toml droop --corner CORNER`, schematic with dec_pair extracted, 20 mVppd launched):

| Corner | Droop at 1.25 GBd | Droop at 1.0625 GBd | Errors | Eye centre, 1.25 / 1.0625 GBd | CPU |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.197 % | 0.388 % | 0 in 376 bits | 656.2 / 588.7 ps | 3.96 min |
| ss_95C_1v71 | 0.125 % | 0.263 % | 0 in 376 bits | 694.6 / 628.6 ps | 3.59 min |
| ff_n40C_1v89 | 0.351 % | 0.594 % | 0 in 376 bits | 616.1 / 548.2 ps | 5.76 min |

The eye centre is given in ps into the UI from the launch. The latch clock sat -243.6 / -366.3 ps (tt), -68.5 / -176.3 ps (ss) and +373.6 / +377.9 ps (ff) from it. These runs were made two at a time on a shared machine. At 8 mVppd launched (the bench script with `--launch-mvppd 8` on the netlist of the tt run) the droop was 0.256 % and 0.541 % at tt_27C_1v80 with no errors.

The planted slip la_offset_cap_small (the loop's capacitor at a twentieth of its area) was applied to a copy and run with the fix. It read 6.590 % and 8.424 % with one error at 1.25 GBd at ff_n40C_1v89, and 4.073 % and 5.375 % with no errors at tt_27C_1v80, so offset_droop still fails on it. It was not run at ss_95C_1v71.
