Design review
=============

The plan of hilock was reviewed before any design work, by reviewers who had only the specification and the plan, and it was fixed where they showed a failing case. A second reading of the plan later added four cases (S1 to S4). The table keeps each failing case, its severity, the fix, and the test or run that covers it. Where the covering part is not built yet, the part is named and the item stands in the pending list (signoff/pending) under the key given.

Severity is one of: blocks (a row cannot be met), costs (margin or time is lost, and no row would see it), hangs (the lane or the logic can stop for good).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the fast corner (R 0.849, C 0.889 of typical) a filter of about 160 pF and a zero near 150 kHz peaks by about 0.6 dB, with no Kvco that meets both jitter-transfer rows.
     - blocks
     - C1 about 200 pF, R about 8.2 kohm, C2 about 0.5 pF. The zero is 97 kHz typical and 129 kHz fast, and a lock-point Kvco of 130 to 190 MHz/V meets both rows at every corner.
     - lpf bench (R, C1, C2 at the corner), vco bench (kvco at 625 MHz). The model bench holds the rows jtf_bandwidth and jtf_peaking at every corner.
   * - R2
     - The half-rate Hogge detector's Reference pulse is twice the Error pulse at lock, so a symmetric pump slews vctrl down and never locks.
     - blocks
     - The data pump sources 10 uA on Error and sinks 5 uA on Reference.
     - pd bench, which prints the clock phase at which the data pump's net charge crosses zero (zero_phase_ps). The model bench measures the same zero and gain at each corner (pd_zero, pd_gain) and the model locks on them. The lane rows prbs_errors_typical and prbs_errors, where the closed data loop carries the data after 300 bits of pull-in.
   * - R3
     - A binary code steps from 15 to 16 through 0 or 31, so a clock edge in flight jumps by up to 16 steps and the window search splits.
     - costs
     - The logic drives a registered 31-bit thermometer code, one wire a step. The delay line takes th0 to th30 directly.
     - An assertion in the sequencer (th is a thermometer code equal to the code, and moves one step at a time), which ends the model's run with a failure, and the model's own check of the same rule. Both run in the logic bench and the model bench. The delay bench steps every thermometer code.
   * - R4
     - Same-edge hand-offs after FF2 race by -20 to +30 ps at the fast corner, and the flow's default input delay hides the RTL side.
     - costs
     - The deserialiser captures each phase on the clock edge opposite its launch, the gearbox captures on byte_clk's falling edge, and the flow's constraints carry the real output delays.
     - Opposite-edge capture: deser bench at every corner, and the lane's compared bits at every corner with the extracted decision pair (prbs_errors_typical, prbs_errors). The gearbox's falling-edge capture: the replay of the lane's bytes through the RTL (replay_errors) and the latency row. The flow's constraints carry the deserialiser's measured delays (0.191 ns at the slow corner, 0.068 ns at the fast one) on byte[7:0], and the flow bench's hold_slack row times them with the gearbox's falling-edge capture at both library corners.
   * - R5
     - With no reference the PFD pulls vctrl to 0 V. If the ring stops there, word_clk stops and no time-out can fire.
     - hangs
     - Reset asserts preset, which holds vctrl at vmid with both pumps off, and the ring oscillates at every vctrl from 0 V to vdd in every band.
     - vco bench, which sweeps vctrl from 0 V to vdd in every band and prints osc_all. The logic bench case no_ref, which ends in no_ref_edges within its time-out at each corner's parameters.
   * - R6
     - Trying bands in order accepts a band whose lock point lies outside the pumps' range and costs about 230 us of lock time.
     - costs
     - The sequencer measures each band at vmid under preset and keeps the band nearest 625 MHz.
     - The model bench's band and lock_us at three corners (lock_time, stretch). The logic bench's lock cases at each corner's parameters and its top_band case.
   * - R7
     - The lane runs one trained code, so it gives no phase window to compare with the model, and bisecting the lane would cost about 240 CPU minutes.
     - blocks
     - The sampling margin is the eye at FF1's input folded on the decision clock's sampling edge, the smaller of the early and late distances, from one run.
     - The lane bench prints sampling_margin_ui from its one run and margin_error_pct against the model's model_margin_ui at the same corner (row margin_agreement). The eye measurement has its own tests with waveforms of known crossings, and a test of the model checks its margin against the same measurement. In the clean-clone CI run of 18cec37 the row holds at 1.4 / 2.3 / 2.5 % (tt / ss / ff), once the ring's table is scaled by the settled loaded ring; a table 5 mV off had left the fast corner at 24.2 %.
   * - R8
     - 0.2 UIpp at 10 MHz passes the loop with a gain of 1.08, and a code one step off centre costs another 0.08 UI, so tolerance needs 0.48 UI of margin, above the 0.45 UI row.
     - blocks
     - The slow-corner clock phase margin is designed to 0.6 UI, and the jitter budget carries the loop's error transfer and a full step.
     - The margin bench on the extracted decision pair, row clock_phase_margin at the slow corner, and its scan at three corners. The jitter budget (`make jitter-budget`, run by CI at the slow corner on the sign-off run's folders) spends the margin: 0.497 UIpp of 0.931 UI at the slow corner in the CI run of 18cec37, taking 0.587 UIpp of sinusoidal jitter at 10 MHz against the model's 0.498. It found the trained code 1.4 steps off centre at the slow corner (unequal steps), more than the full step that the fix allowed, and charges the measured offset.
   * - R9
     - Faults that rerun lanes or mismatch samples at every corner add about 110 CPU minutes.
     - costs
     - Faults aim at one-corner rows, the model bench, the logic bench and LVS. A sense sample is short, and every bench has a CPU budget.
     - The time of each CI run. The faults aim at delay_range at the fast corner, the model bench (jtf_peaking) and the logic bench. The layout fault (a via left out) is caught by LVS in signoff/hilock_dec.toml, which costs seconds.
   * - S1
     - The band search measures every band at vmid, and the top band at the fast corner gives a word clock of about 122 MHz (8.2 ns), while the logic is timed at 9.5 ns.
     - hangs
     - Either search upward and stop at the first band above 625 MHz, or time word_clk at 7.5 ns and byte_clk at 3.75 ns.
     - The sequencer searches upward from band 0 and stops at the first band above 625 MHz, keeping the nearer of the last two, so the fastest band it measures at vmid is the first one above 625 MHz. The logic bench's top_band case, and the model bench's chosen band at every corner. The flow bench times word_clk at 9.5 ns and byte_clk at 4.75 ns at both library corners (rows setup_slack and hold_slack).
   * - S2
     - A dead input that reads as all zeros passes a self-synchronising PRBS7 checker at every code, so training reports success.
     - blocks
     - A word with seven consecutive zeros counts as errored and unsynchronised, since PRBS7 never has them, and the logic bench gets a constant-zero case.
     - The checker's rule, and the logic bench's cases dead_zeros and dead_ones, which end in no_error_free_code at each corner's parameters. The planted logic slip (the checker counting six zeros) is caught by the logic bench.
   * - S3
     - The order of bits between the deserialiser, the gearbox and the user is undefined, and each side could pass its own bench with the other order.
     - blocks
     - byte0 is the earliest bit of a byte, and word[7:0] holds the earlier byte. The lane bench decodes byte0 as the earliest bit, so a reversed deserialiser shows as errors.
     - deser bench and the lane's compared bits for the transistor side. The lane bench replays its decoded bytes through the RTL gearbox and checker (replay_errors), and a test shows that bytes with their bits reversed give errors.
   * - S4
     - A half-rate sampler sees only half the pattern positions of one PRBS7 period in each phase, so a one-period sense sample can miss a phase's worst bit.
     - costs
     - Every sense sample and every margin-bench phase compares two periods (254 bits).
     - The margin bench compares 254 bits at every clock phase. Every sense sample compares 254 bits after 20 settling bits (row sensitivity, 8 samples).

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Case
     - Fix
     - Covered by
   * - The detector locks early by its latches' clock-to-output delay, so with the replica at code 16 the trained code runs to 31 at the fast corner.
     - The detector's clock passes through a copy of the decision pair's clock buffer (ck_replica), and the fixed count of the detector's delay line is chosen so that the trained code sits near 16 at typical.
     - The model bench's trained code at three corners (16, 17 and 15), and the lane bench, which starts from that code.
   * - NMOS switches cannot switch loads on CML nodes at 1.3 to 1.7 V.
     - PMOS switches or MOS capacitors switched from the far plate.
     - Delay bench.
   * - The bias needs a PMOS pass device at 1.71 V and a way out of its zero-current state.
     - PMOS pass device and a start-up path.
     - Bias bench, which ramps vdd and prints the unit current at the end.
   * - The code resets to 16, the first words of a dwell are discarded, and the checker resynchronises at each code.
     - Sequencer rules.
     - The logic's own testbench (make logic-test) and the logic bench's reset_in_search case.
   * - The ring moves by about -22 % and +31 % over the corners.
     - Bands of +-12.5 % at 15 % steps, now eight bands at 12.5 % to 6.7 % steps (N1 below).
     - vco bench at every corner (cover_pct).
   * - Detector clocks from single-ended converters skew the two phases apart.
     - The converter has matched true and complement outputs.
     - Converter bench (skew_ps).
   * - C2's pole was 18.5 MHz at the slow corner with 1 pF.
     - C2 about 0.5 pF, pole near 30 MHz.
     - lpf bench.
   * - byte_clk must never stop, and the logic's reset must release cleanly.
     - The deserialiser's divider runs free. Reset is asserted asynchronously and released synchronously.
     - deser bench for the divider. The reset test in Icarus (row reset_unknowns), which holds the clock still during reset.
   * - A symmetric ring stays at its balanced point in a noiseless transient.
     - The ring carries a start-up detector on stage 0 (E2 below). The vco bench sets no initial condition except the latched state that it tests. The lane and the model's block decks still kick one ring node, which only shortens their start.
     - vco bench (ring_start at every locked and crossed corner), and the planted slip in the detector.
   * - At 1.71 V the stacked CML latch's clock pair has no drain-source voltage when clock and data share a common mode.
     - The decision pair's clock buffer sits about 0.3 V lower.
     - dec bench at the slow corner.
   * - During bring-up word_clk can run fast, so the logic is timed for the fastest clock it can see.
     - See S1.
     - The upward band search, and the flow bench's rows setup_slack and hold_slack at 9.5 and 4.75 ns.
   * - A retry must disable the data pump before the reference pump and walk the code back one step at a time.
     - Sequencer rule.
     - The sequencer's assertion that both pumps are never on together and that the code moves one step at a time, in the logic bench and the model bench.
   * - C1 is about 0.1 mm2, and its metal-3 plate's capacitance to substrate loads the vss side.
     - Bottom plate on vss.
     - lpf schematic.
   * - freq_det needs about 2,000 reference cycles for 0.1 % resolution.
     - Counted in the lock-time budget.
     - The model bench's lock_us at three corners.

Review of the first lane
------------------------

The first transistor lane was read as netlists and waveforms, and these cases came out of it. Each now has its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane bench moved the data's launch so that the crossings sat midway between the decision clock's sampling instants. A run then started at the eye centre, and its margin mixed the bench's placement with the loop's. At the slow corner the crossings sat 0.51 UI after the sampling instants at the launch and moved to about 0.565 UI within 40 bits.
     - costs
     - The data is launched 2 ns after the start at every corner, whatever the lane's clock does. The loop pulls in for 300 bits, 264 bits are compared, and the bench prints drift_ui, the move of the sampling point between the first and the last 64 compared bits (settled means under 0.02 UI).
     - Lane bench at every corner (drift_ui), and the drift measurement's tests (a known slope of either sign, a drift across the wrap, a short or garbled record).
   * - L2
     - Only the decision pair's clock, the delay line's taps, the deserialiser's clocks and la_stage's outputs carried wire loads. The inter-block nets and the ring's own nodes carried none, though C1 alone makes the lane several hundred um across.
     - costs
     - A floorplan sketch in the datasheet (the lane is about 430 um by 540 um with C1), lengths from it, and marked estimated wire loads at 0.18 fF/um of met2 on every inter-block net, and 3.4 fF on each ring node.
     - vco bench (vco_band at every corner) and the lane bench at every corner, both with the loads. The ring's starve devices were widened to keep band 1 near 625 MHz at vmid.
   * - L3
     - The delay bench loaded the line with an imitation of the clock buffer built from ideal resistors.
     - costs
     - The block benches are loaded by their real next stages: the delay line by dec_pair and the deserialiser's clock converter, the amplifier by dec_pair and the detector's data converter, the ring by both delay lines and the Q converter, the converters by the deserialiser's and the detector's clock inputs, and the reference loop's blocks by each other. The deserialiser's bench still loads its outputs with 15 fF for the logic, which has no transistor netlist, and the bias bench uses unit devices in place of the tails.
     - delay bench, rows delay_step (slow corner) and delay_range (fast corner).
   * - L4
     - The sampling-margin measure raised an error when the compared window ended inside a run of identical bits longer than the 4 UI that the bench left at the end, though the bits compared without error.
     - costs
     - The window is trimmed to its first and last data crossing, and only the sampling instants between them count.
     - The eye measurement's tests, with a run of identical bits at each end of the window.
   * - L5
     - The Makefile netlisted only the cells whose schematic existed, so a missing schematic was caught only by signoff's missing-netlist error.
     - costs
     - make lists every cell, and fails on a cell without a schematic.
     - tests/test_build.py, which runs make on a copy with one schematic taken away.
   * - L6
     - ``make lane``, the README's first command, ended in a make error on a clean clone. The lane ran with 0 errors in 264 bits, and then signoff sim returned 1 because latency_ui and margin_error_pct were not printed.
     - hangs
     - The lane bench runs the model at its corner and prints every figure of its rows (errors, bits, latency_ui, margin_error_pct, energy_pj_per_bit).
     - ``make lane`` on a clean clone, and the lane bench in CI at every corner.

Review of the drawn decision pair
---------------------------------

The decision pair was drawn, extracted and put back into every bench that uses it. Its extracted netlist was read beside the schematic, and these cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ck_replica, the copy of the buffer in the detector's clock path, kept the schematic's estimate of 20 fF to vss on each clock line. The drawn lines carry about 13 fF to vss, 9.6 fF between clkp and clkn and about 11 fF to the tails and vbn, so the detector's clock would no longer see the decision clock's delay, and the trained code would move off the centre that the detector's lock point sets.
     - costs
     - ck_replica carries the extracted wiring as estimated loads, 25 fF a side to vss and 9.6 fF between the lines.
     - The model bench's clock-path deck, which measures the decision clock against the detector's clock at every code with the extracted pair and the replica, and the lane at every corner (prbs_errors, margin_agreement).
   * - D2
     - The first drawing split each device into fingers of W/4 with dummy transistors at both ends. Magic extracts every finger, so the netlist held 376 transistors (70 of them shorted dummies) against 75 instances in the schematic. The decision bench took about 45 minutes at the typical corner instead of 12, past the bench's 30-minute bound, and every lane run slowed with it.
     - costs
     - Two fingers a device in A B B A order with dummy poly in place of dummy transistors, and tails of W = 4 um fingers. The extraction holds 144 transistors and no dummy.
     - The CPU time of the dec, margin and lane benches in CI (datasheet, CPU time).
   * - D3
     - dp and dn cross the buffer column at different heights, so their wiring differs (6.8 fF against 6.0 fF).
     - costs
     - None. The 0.8 fF lies beside about 60 fF on each leg (the amplifier's output, 165 um of wire and the detector's converter), which moves the data's crossing by well under 1 ps.
     - The margin bench (clock_phase_margin at the slow corner) and the scan at three corners.
   * - D4
     - A slip in the layout script, such as a via left out, gives a GDS that passes DRC and simulates with a floating node only if the extraction is not matched.
     - costs
     - LVS against the schematic gates the drawn pair in CI, and the extraction is taken only after a match.
     - The planted layout slip (tests/faults/dec_pair_missing_via.patch), caught by LVS in signoff/hilock_dec.toml.
   * - D5
     - The tails are drawn as fingers of W = 4 um, while the bias block's reference diode and the schematic's unit tails are W = 2 um. By the narrow-width effect each tail then carries 6.1 to 7.5 % more than eight or twenty-four units (398 uA against 373 uA for a latch at tt, from an operating point of the two drawings).
     - costs
     - Accepted. The latches' swing and the pair's current rise by the same share, and the extracted netlist carries the drawn widths, so every bench sees the real current. Unit fingers would restore the ratio for 44 more transistors in every simulation.
     - The dec bench's idd_ma and swing_mv, and the lane's power at every corner, all on the extraction.

Review of the second lane's plan
--------------------------------

The plan for a lane that holds on a real die was reviewed by reading and arithmetic, from the specification, its limits and the plan, before any design work on it. The three cases below concern the ring and the loop. The specification asks for four bands, and the lane now has eight, for the reason given under N1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Four bands 15 % apart with +-12.5 % each cover a process spread of 1.163 x 1.15^3 = 1.77, where 1.163 is the span of one band less 5 % each way. The locked corners pair slow with hot and fast with cold, and the ring's own temperature coefficient hides about 6 % of the spread at each end. Once that coefficient is cancelled the locked corners need about 1.90 and the crossed corners about 2.06, and a regulated rail below vdd adds up to 8 % at ss.
     - blocks
     - Eight bands and a rate bit, a departure from the specification's four bands. The ring keeps its control path and Kvco, and the band legs step by 13 units against a 118-unit reference, from 0.881 to 1.653 of the reference current. That is 1.88 between the outer bands and about 2.18 of capacity with the span of one band, against the 2.06 that the crossed corners need. The steps fall from 12.5 % to 6.7 %. The rate bit adds 21 units to the reference, so every band runs at about 0.85 for 531.25 MHz.
     - vco bench: vco_band 9.10 / 7.48 / 9.16 % at tt / ss / ff and 6.24 / 7.57 / 7.25 / 10.25 % at the four crossed corners (ss_n40C_1v71, ff_95C_1v71, ss_95C_1v71_rclow, ff_n40C_1v89_rchigh), vco_band_1g0625 8.70 / 8.80 / 10.83 % and 8.66 / 10.89 / 8.70 / 12.11 % (schematic, ring2 branch runs of the vco bench, repeated in CI). The band search in the logic bench's band_lowest and band_highest cases.
   * - N2
     - With 15 % bands the kept band can sit 7.5 % off its rate, leaving 4.65 % of span on one side, while +-4 % over temperature moves the ring 7.7 % between the ends. A part trained hot in a slow band reaches 1.35 V on cooling and loses lock.
     - hangs
     - The eight bands leave more headroom, and a threshold current (an lvt PMOS's source-gate voltage held across an n-diffusion resistor) replaces about 15 uA of the ring's fixed 50 uA unit, so the reference current falls when hot. At the 27 C lock point's vctrl the ring now moves 0.46 / 0.91 / 0.94 % over -40 to 95 C at tt / ss / ff, where it moved 7.13 / 6.48 / 6.91 %.
     - vco bench, ring_temperature at the locked corners. The model bench, temperature_track_min and temperature_track_max, which train at either end of the range and ramp to the other over 1 ms.
   * - N5
     - The proportional path holds a ring step at about dF / (Kvco K R), about 0.1 UI for 50 mV at a supply row of 0.1 of Kvco, and the first lane's ring moved 1.34 times more on a step than its static figure. The CMOS converters and detector on vdd add their own move.
     - blocks
     - The ring's move is measured over the first 8 periods after a 50 mV step in 2 ns and held to 0.08 of Kvco. The model takes it and the clock paths' supply sensitivity (clk_supply) and prints the sampling point's move. The regulated ring that was built for the row moved 0.15 / 0.64 / 0.04 of Kvco but put Kvco at 183 / 100 / 228 MHz/V, outside the loop's range, and was not adopted. Two later attempts missed too (wider stage switches on vdd, and the stages on a rail near 1.5 V, where they lose speed and range at ss while the pass device has too little headroom). The ring on vdd with its temperature compensation moves 1.07 / 3.38 / 0.49 of Kvco, so both rows stand in the pending list.
     - vco bench, ring_supply_sensitivity at every locked and crossed corner. Model bench, supply_step_ui. ``make lane-supply-step`` on the transistor lane at ss, outside CI.

Cases of a real die
-------------------

The lane was run as a user would run it on a real die: with a supply step, from a latched ring, across a temperature ramp and with mismatch in the pump. Each case has its fix, or the reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - vdd stepped down by 50 mV in 2 ns, 180 ns into the lane at tt: the ring slowed by about 0.9 %, the sampling point slipped through whole UIs for the rest of the run (66 errors in 264 bits), and nothing flagged it.
     - hangs
     - Not fixed. The regulated ring (N5) was not adopted. The supply step at ss on the transistor lane (first lane's ring, ``make lane-supply-step``) gave 0 errors in the 64 bits before the step and 117 in the 264 after it, with the sampling point 4.38 UI away at the end.
     - ring_supply_sensitivity and supply_step_ui, both in the pending list. ``make lane-supply-step``.
   * - E2
     - The ring started with p = n at every stage never oscillates, at any corner, and every bench needed an initial kick.
     - hangs
     - A start-up detector on stage 0: an NMOS stack pulls s0n down while s0p and s0n are both high, an lvt PMOS stack pulls it up while both are low, and both read stage 0 through a 5 ns RC filter. The stacks act on s0n alone, because a symmetric detector holds the latched state.
     - vco bench, ring_start: 7.4 / 7.4 / 7.4 ns from the latched state and 12.2 / 13.0 / 10.1 ns after a 1 us ramp at tt / ss / ff, at most 16.8 ns at the crossed corners. The planted slip tests/faults/vco_startup_stack_on_vdd.patch (the NMOS stack's source on vdd), caught by ring_start.
   * - E3
     - At fixed vctrl the ring runs from 580 to 657 MHz over -40 to 95 C at tt, so a part trained hot at ss needs vctrl above 1.35 V when cold.
     - hangs
     - The threshold current in the ring's reference (N2).
     - vco bench, ring_temperature: 0.46 / 0.91 / 0.94 % at tt / ss / ff. Model bench, temperature_track_min and temperature_track_max: vctrl between 0.756 and 0.951 V over both ramps at the three corners (CI fce0434).
   * - E4
     - The data pump's 2:1 ratio came from two bias outputs through separate mirrors, 6 % sigma of the ratio over 60 mismatch samples and 24 ps sigma of the lock point.
     - costs
     - Both currents come from the one reference that the bias block sinks, through a 2:1 mirror drawn as common-centroid rows. The bias block's ibdn output is gone. Over 30 fixed-seed mismatch samples at tt the ratio's sigma over its mean fell from 0.0744 to 0.0110 on the same bench.
     - cp bench, pump_ratio_sigma (30 samples at tt), and the pump's locked current rows at every corner.
   * - E5
     - The vco bench biased the ring from an ideal current source through a narrow resistor, which read 2 to 2.5 points more cover than the bias block gives.
     - costs
     - The vco bench biases the ring from the bias block and loads it as the lane does. On the first lane's ring the cover read 10.03 / 7.75 / 13.05 % with the ideal source and 8.04 / 6.73 / 10.74 % from the bias block at tt / ss / ff.
     - vco bench, vco_band at every locked and crossed corner.
   * - E6
     - The decision pair's vdd and vss rails were met1 0.6 um wide with one pin each. At ff, fed from the middle pin, vss carried 3.6 mA/um and vdd 2.8 mA/um, against the kit's 2.8 mA/um at 90 C.
     - costs
     - A 1.7 um metal2 strap over each rail, via1 every 0.5 um, and three pins on each rail (both ends and the middle). From both ends the straps carry at most 1.30 mA/um, and from one end alone 2.61 mA/um.
     - signoff/hilock_dec.toml: DRC, LVS and decision_window 0.969 / 0.969 / 0.977 UI on the extracted pair.
   * - E7
     - At ss_95C_1v71 the decision pair's latch tails sit at 0.262 V on average (0.214 V at the lowest) and carry 353 uA, 82 % of their current at Vds = Vgs and 12 % below the 403 uA of tt, because the clock buffer's load sets the clock level and with it the tails' voltage.
     - costs
     - None. The loss costs about 7 % of small-signal gain at the master latch and no row: the window at ss equals tt's edge for edge, and the swing is higher (877 against 850 mVppd) because the high-resistance loads make up for the current. Halving the buffer's load resistor raised the tails to 0.314 V and 378 uA but left decision_window at 0.969 UI at ss and 0.977 UI at ff, and it would have to be copied into ck_replica.
     - decision_window at ss on the extracted pair, and the note on the latch tails' headroom.
   * - E8
     - The logic bench fell back to a hand-written development parameter set when a corner's measured set was missing, and then passed both rows.
     - costs
     - A missing, garbled or misnamed set stops the logic bench with an error, and no figure is printed.
     - tests/test_logic_bench.py (a missing, a garbled and a misnamed set).

Cases of the data path and the training
---------------------------------------

The amplifier, the delay line and the sequencer were read against the first lane's runs and against the plan review's N3. Each case has its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The amplifier was DC-coupled to the latches with no offset correction: 3.0 mV sigma input-referred over 80 samples at tt, 77 mV sigma at the latch input, so the sensitivity floor was 35.9 mVppd over 8 samples and a die 4.2 sigma out fails the specification's 60 mVppd.
     - costs
     - An offset loop (la_offset): the output is low-passed by two 2 Mohm res_xhigh_po resistors and a 2.3 pF MIM capacitor, and an NMOS pair steers the first stage's loads. The closed loop's corner is 60 / 39 / 91 kHz at tt / ss / ff, and the residual offset 0.585 mV sigma input-referred over 40 samples (15.9 mV at the latch input).
     - sense bench, sensitivity (8 samples at 60 mVppd) and sensitivity_floor (16 samples at 20 mVppd). droop bench, offset_droop and offset_droop_errors (runs of 31 equal bits at both rates). The planted slip tests/faults/la_offset_cap_small.patch (the loop's capacitor at a twentieth of its area), caught by offset_droop.
   * - D2
     - The delay line's range (698 / 769 / 608 ps at tt / ss / ff) was shorter than the eye, so the trained window ran into code 31 at every corner and the code was the centre of a clipped run, 45 ps late at ss.
     - costs
     - 63 wires in nine loaded stages, with the detector's line at a fixed 34 of 63, so that the eye centre falls near code 32. The sequencer searches every fourth code, steps past both ends of the longest clean run to find its edges, and the training centres the code in delay from the line's delay-per-code table.
     - delay bench, delay_step, delay_range and delay_range_ui. The logic bench's search cases (both edges inside the line at each corner's parameters). The lane bench, trained_centre.
   * - D3
     - Once locked the logic watched nothing: with a dead input or a stopped reference after lock, STATUS still read locked. WINDOW was not cleared between searches, and DISCARD = 0 made every training fail.
     - hangs
     - A watch in the locked state: loss of lock when the count over a 64-tick window leaves its target by more than 2 counts (about 3,900 ppm) for two windows, or when no reference tick arrives within the edge time-out, and loss of signal from sig_det. Each sets a sticky STATUS bit, and WATCH selects an automatic retrain. WINDOW is cleared at each search start, and a DISCARD below 1 is refused with the bus error.
     - logic bench, loss_of_lock_words and loss_of_lock_false_flags (a dead input, a stopped reference and a 1 % reference step after lock, and 100,000 words of PRBS7 at +100 and -100 ppm, at each corner's parameters). The planted slip tests/faults/watch_offset_scaled.patch, caught by loss_of_lock_words.
   * - N3
     - Counting transitions to flag a lost signal fails on a real die once the offset loop works: with no input the amplifier's noise and a small residual offset make many dies toggle, so they never flag a loss. ngspice's transients are noiseless, so no bench could see it.
     - hangs
     - An amplitude detector (sigdet): a capacitively coupled max-follower rectifier on the amplifier's output, a replica rectifier at a threshold from the bias block's 10 uA sink, and a comparator whose threshold switches between two taps of a poly string for hysteresis, with a Schmitt output.
     - sigdet bench, signal_detect_assert, signal_detect_release and signal_detect_hysteresis at every corner and over 16 mismatch samples at tt. The mismatch rows stand in the pending list.
   * - D4
     - The lane bench started the loop filter at the vctrl that the training left on the model. The model's ring table put 625 MHz 3.2 mV below the lane's at ss (the lane's ring ran 0.055 % slow there), and with the filter's zero at 2.18 us the loop still held about 30 ps of that over the compared bits, so trained_centre read 1.53 steps at ss from the bench's start, not from the training.
     - costs
     - The lane bench times the lane's ring at the model's vctrl with the data pump off (from 32 ns on, 16 periods), moves vctrl by the frequency error over the model's Kvco, at most 25 mV, and starts the filter there, as the reference loop leaves it on a die. The launch stays fixed and the loop places its own phase. ss went from 1.53 to 0.11 steps. At ff the lane still reads 1.25 steps (1.09 with 1000 settling bits), its sampling point about 22 ps from the model's; whether that is the start's tail or the model's placement at ff is not yet told apart, so the row stays pending at ff (design note on the trained centre).
     - lane bench, trained_centre and margin_agreement at every corner; tests/test_freq.py (the move's sign and size, a move beyond its span, garbled inputs); `make lane-settled` (the lane at ff with 1000 settling bits, outside CI).
