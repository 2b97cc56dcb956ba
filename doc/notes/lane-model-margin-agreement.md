# Sampling margin of the model against the lane

The first lanes started from the model's codes agreed with the model within 18 % at the typical corner, but not at the other two. At the slow corner the lane sampled 0.16 UI late of the eye centre (margins 0.617 early and 0.306 late, against the model's 0.484 and 0.451), which is 47.5 % off, and at the fast corner 0.19 UI early, 58.9 % off. These runs had the detector's line at 19 loads, the converter with standard PMOS loads, and a 50 ps time step in the lane.

A rerun of the slow-corner lane with the detector's inputs probed located the difference. The data converter's delay in the lane (323 ps rising, 319 ps falling) matched the block measurement (319 ps), and so did the decision latches' clock against the detector's clock (429 ps against 436 ps, modulo a UI). The detector itself settled with its clock 176 ps after the bit centre at its data input, where the open detector deck put its zero at 61 ps, and the detector's clock had a duty of 43.8 % instead of 50 %. Two other decks did not reproduce the lane's lock point. The detector driven by the lane's own clock path (ring, fixed line, replica and converter) gave 61 ps again, and a closed data loop on clean CML data with C1 started at the lock point gave 38 ps.

The lane's own clock-path runs showed the other half of the cause. With a 50 ps step the ring ran 0.20 % slow at the slow corner and 0.41 % fast at the fast corner at the model's vctrl, while the block measurements at 20 ps put that vctrl within 0.05 % of 625 MHz. The loop cannot pull C1 that far within the 300 settling bits, so the lane sampled with a static offset from its proportional path. The lane now takes the block measurements' 20 ps step. The converter's mirror loads were also changed to low-Vt PMOS for the crossed corners, which brings its duty to 50 % at every locked corner, and the detector's line now carries 18 loads with the clock buffer replica.

Attempts at the fast corner:

1. Open detector deck, 50 ps lane step, detector line at 19 loads: lane 0.279 UI, model 0.444 UI, 58.9 % (lane bench, ff_n40C_1v89, schematic).
2. Detector deck driven by the lane's own clock path, and a closed data loop on clean data: zeros of 61 ps and 38 ps at the slow corner against the lane's 176 ps, so neither was taken into the block measurements.
3. Lane at the 20 ps step, converter and latch mends, 18 loads: lane 0.375 UI (early 0.375, late 0.566), model 0.458 UI, 22.2 %, drift 0.016 UI, 0 errors in 264 bits (lane bench, ff_n40C_1v89, schematic). The lane still samples about 0.1 UI early of the eye centre at the model's code 15, while the model centres it.
4. Ring table anchored to the settled ring: lane 0.448 UI (early 0.448, late 0.491), model 0.459 UI, 2.5 %, code 15, drift 0.017 UI, 0 errors in 264 bits (lane bench, ff_n40C_1v89, extracted pair, run folder build/lane_ff_a4).

The cause of the fast corner's offset was the ring table, not the detector. The lane after attempt 3 with the extracted pair (lane 0.370 UI, model 0.460 UI, 24.2 %, in CI) started C1 at the model's vctrl of 0.7886 V, where the lane's own clock-path run timed the ring at 625.86 MHz, 0.138 % fast, against 0.020 % at the typical and -0.012 % at the slow corner. Over the lane's run vctrl averaged 0.7833 V, so the proportional path held it 5.3 mV below C1 with about 0.77 uA of net pump current. At the detector's measured gain (7852 A/s) that current needs the detector's clock about 98 ps early of its zero, and C1 recovers only about 2 mV of the offset in the 450 ns of the run, which fits the 63 to 78 ps by which the lane sampled earlier than the model (0.393 to 0.411 UI after the data crossings, against 0.490 UI). The sampling drift of the lane (0.018 UI, toward the centre) had the same sign.

The model's table put 625 MHz at 0.7886 V for two reasons. The loaded ring was timed in the clock-path deck from 4 ns on while the decision code stepped every 2.4 ns, which gave 625.22 MHz at 0.7863 V. A deck of the same lane part with the code held runs at 625.53 MHz once vbn has settled after about 50 ns (code 15, 300 ns run), and the settled part of the lane's clock-path run at 0.7886 V agrees with that figure within 0.01 % once the 2.3 mV between them is taken at Kvco. A coarse table point at 0.8 V, timed over 6 periods, also lay 11 mV outside the fine point at 0.8113 V and bent the monotone cubic of the model down between the fine points. Of the 5.3 mV, the stepped-code timing accounts for 1.8 mV and the bent table for 3.4 mV (the table rebuilt from the same runs with one cause removed at a time). With the scale taken from a held-code deck (code 16, 32 periods after 50 ns) and without coarse points in the fine span, the table reaches 625 MHz at 0.7832 V, the lane's own lock point. The lane's clock-path run then timed the ring at 624.93 MHz (-0.011 %) at the start, and the lane sampled 0.473 to 0.489 UI after the data crossings.

The new tables move the model's vctrl at the other corners too, with the same codes and margins: 0.7016 V against 0.7040 V at the typical corner (code 16, 0.452 UI) and 0.7353 V against 0.7372 V at the slow corner (code 17, 0.421 UI), model bench at each corner. The ring then starts slightly slow instead of slightly fast, so the lanes sample a little later than before. The lane at the typical corner with the new tables gave 0.446 UI (early 0.497, late 0.446) against the model's 0.452 UI, 1.4 %, code 16, drift 0.003 UI, 0 errors in 264 bits, with the ring at 624.75 MHz (-0.039 %) at the start (lane bench, tt_27C_1v80, extracted pair, run folder build/lane_tt_a4). The lane at the slow corner gave 0.411 UI (early 0.524, late 0.411) against the model's 0.421 UI, 2.3 %, code 17, drift -0.001 UI, 0 errors in 264 bits, with the ring at 624.70 MHz (-0.048 %) at the start (lane bench, ss_95C_1v71, extracted pair, run folder build/lane_ss_a4).

The row is met at every corner with these runs, the worst being 2.5 % at the fast corner. It stays in the open items until the lanes of a CI run agree.
