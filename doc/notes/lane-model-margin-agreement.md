# Sampling margin of the model against the lane

The first lanes started from the model's codes agreed with the model within 18 % at the typical corner, but not at the other two. At the slow corner the lane sampled 0.16 UI late of the eye centre (margins 0.617 early and 0.306 late, against the model's 0.484 and 0.451), which is 47.5 % off, and at the fast corner 0.19 UI early, 58.9 % off. These runs had the detector's line at 19 loads, the converter with standard PMOS loads, and a 50 ps time step in the lane.

A rerun of the slow-corner lane with the detector's inputs probed located the difference. The data converter's delay in the lane (323 ps rising, 319 ps falling) matched the block measurement (319 ps), and so did the decision latches' clock against the detector's clock (429 ps against 436 ps, modulo a UI). The detector itself settled with its clock 176 ps after the bit centre at its data input, where the open detector deck put its zero at 61 ps, and the detector's clock had a duty of 43.8 % instead of 50 %. Two other decks did not reproduce the lane's lock point. The detector driven by the lane's own clock path (ring, fixed line, replica and converter) gave 61 ps again, and a closed data loop on clean CML data with C1 started at the lock point gave 38 ps.

The lane's own clock-path runs showed the other half of the cause. With a 50 ps step the ring ran 0.20 % slow at the slow corner and 0.41 % fast at the fast corner at the model's vctrl, while the block measurements at 20 ps put that vctrl within 0.05 % of 625 MHz. The loop cannot pull C1 that far within the 300 settling bits, so the lane sampled with a static offset from its proportional path. The lane now takes the block measurements' 20 ps step. The converter's mirror loads were also changed to low-Vt PMOS for the crossed corners, which brings its duty to 50 % at every locked corner, and the detector's line now carries 18 loads with the clock buffer replica.

Attempts at the fast corner, where the row is still missed:

1. Open detector deck, 50 ps lane step, detector line at 19 loads: lane 0.279 UI, model 0.444 UI, 58.9 % (lane bench, ff_n40C_1v89, schematic).
2. Detector deck driven by the lane's own clock path, and a closed data loop on clean data: zeros of 61 ps and 38 ps at the slow corner against the lane's 176 ps, so neither was taken into the block measurements.
3. Lane at the 20 ps step, converter and latch mends, 18 loads: lane 0.375 UI (early 0.375, late 0.566), model 0.458 UI, 22.2 %, drift 0.016 UI, 0 errors in 264 bits (lane bench, ff_n40C_1v89, schematic). The lane still samples about 0.1 UI early of the eye centre at the model's code 15, while the model centres it.

The row stays open with 22.2 % as its best figure. The part of the detector's lock point that the decks do not reproduce is the next thing to find.
