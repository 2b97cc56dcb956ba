hilock datasheet
================

hilock is a 1.25 GBd NRZ clock-and-data-recovery receiver lane for the retimer die of an optical module, built on the SKY130 kit at 1.8 V. It terminates the line in 100 ohm, amplifies the data in a three-stage CML limiting amplifier with an offset loop around it, and decides it at half rate in two phases of cascaded CML flip-flops. A four-stage ring oscillator at 625 MHz is held on the data by a half-rate Hogge detector, a charge pump and a passive loop filter. A 63-wire switched-load delay line sets the decision clock's phase against the detector's clock, and the trained code centres it in the eye. A signal detect on the amplifier's output drives sig_det, which the logic watches after lock together with the recovered frequency. A 1:8 static CMOS deserialiser delivers bytes at 156.25 MHz, which the logic pairs into 16-bit words at 78.125 MHz.

The lane trains itself. A reference loop (three-state PFD, balanced pump and a divide-by-4 of the Q phase) pulls the ring onto four times the 156.25 MHz reference, the data loop then holds it on the data, and the word-clock logic searches the delay code for both edges of the error-free window, and the training centres the code in delay. The logic is synthesisable SystemVerilog, and its training is written in C. A real-number SystemVerilog model of every block, with parameters measured on the transistors at the same corner, runs the real logic and the real training, and the transistor lane starts from the band, control voltage and code that they find on the model.

Every figure on this sheet names its source: the schematic (transistors with estimated wire loads), the model, the RTL, an extracted layout or the routed layout of the logic. The decision pair is drawn, and every bench that uses it simulates its extracted layout (capacitance only), so a figure of the lane, the margin bench, the amplifier or the delay line includes it. A figure marked *lane* comes from the lane bench, *model* from the model bench, and *block* from the block's own bench. The run that made each figure is named beside it. A branch run is one bench at one corner, run outside CI, and the next CI run replaces its figures.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.8 V +-5 % (1.71 to 1.89 V)
   * - Temperature
     - -40 to 95 C
   * - Line rate
     - 1.25 GBd NRZ (UI 800 ps)
   * - Input
     - from the far end through the channel, AC coupled off the die, 400 mVppd nominal launched into 100 ohm
   * - Reference voltage vbg
     - 1.2 V from the die's bandgap
   * - Corners simulated
     - tt_27C_1v80, ss_95C_1v71 (slow process, high R and C), ff_n40C_1v89 (fast process, low R and C)

Pins of rx_lane
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - padp, padn
     - in
     - line input, terminated in 2 x 50 ohm to vcm
   * - vbg
     - in
     - 1.2 V bandgap reference
   * - ref_clk
     - in
     - 156.25 MHz reference, CMOS, into the PFD
   * - rate
     - in
     - ring rate, CMOS: 0 for 1.25 GBd (625 MHz), 1 for 1.0625 GBd (the ring at 0.85, 531.25 MHz)
   * - band2, band1, band0
     - in
     - ring band, CMOS, eight bands (0 lowest)
   * - th0 to th62
     - in
     - decision-clock delay code, thermometer, 64 codes (code k sets th0 to th(k-1))
   * - preset
     - in
     - holds vctrl at vmid while high
   * - ref_en
     - in
     - enables the reference pump
   * - data_en
     - in
     - enables the data pump
   * - byte0 to byte7
     - out
     - deserialised byte, byte0 the earliest bit; changes after byte_clk rises and is stable around its falling edge
   * - byte_clk
     - out
     - decision clock divided by 4 (156.25 MHz), free-running
   * - sig_det
     - out
     - signal detect, CMOS, high while the amplifier's output carries a signal, with hysteresis, and asynchronous to the logic
   * - vdd, vss
     - supply
     -

Training and logic
------------------

The word-clock logic (hilock_ctrl) drives the lane's band, code, preset and pump enables, and carries a register block on a simple bus. Its clock is the lane's own recovered clock: the gearbox takes byte0 to byte7 on byte_clk's falling edge, pairs two bytes into a word (word[7:0] is the earlier byte) and runs word_clk at byte_clk / 2. Reset is asserted asynchronously and released synchronously. In reset, preset holds vctrl at vmid and both pumps are off.

The training in C sets the dwell and the time-outs, starts the sequencer, polls its status every 256 words and retries up to three times. The sequencer then runs these steps:

1. Preset for 1024 words and take the rate from RATE, then measure the bands at vmid with freq_det (208 reference cycles a window). The search runs upward from band 0, the slowest of eight, stops at the first band above 625 MHz and keeps the nearer of the last two. Band 0 is kept if it already runs above 625 MHz, and band 7 if none does. The band and the rate change only while preset holds vctrl.
2. Release preset and enable the reference pump, and wait until freq_det reads within 0.1 % of 625 MHz for two windows of 2,000 reference cycles. If that times out, preset again and try the other of the two bands once.
3. Disable the reference pump, then enable the data pump and settle for 256 words while the code walks to 0. The WINDOW register and the clean map are cleared here, at the start of every search.
4. Coarse search: dwell at every fourth code from 0 to 60 (DWELL words, the first DISCARD of them discarded) and keep the longest run of error-free codes. The PRBS7 checker resynchronises at each code. A code counts as error-free only if the checker synchronised within 32 words of the discarded ones and counted no error, and a word with seven consecutive zeros counts as errored and unsynchronised.
5. Fine search: step up one code at a time from the run's last code, up to 3 codes past it, until a code errs (FINE_HIGH), then step down from the run's first code in the same way (FINE_LOW). WINDOW then holds both edges of the eye.
6. Walk the code to the middle of the window in codes, flag a window that touches code 0 or 63, and enter the locked state.

The training then reads WINDOW and moves the code to the middle of the window in delay. It takes each code's delay from the delay-per-code table of the model's parameter file (train_code_delay, through DPI), picks the code whose delay lies nearest the middle of the first and last codes' delays, and writes it to CENTRE. The steps of the 63-wire line fall along the line, so the middle in codes lies off the middle in delay. Without a valid, rising table for the window the code stays at the middle in codes.

Every wait has a time-out and ends in its own result: no reference edges, no reference lock, or no error-free code. A retry disables both pumps and walks the code back to 32, the middle of the line, one step at a time. An assertion in the sequencer stops a simulation if the code ever moves by more than one step, the band changes without preset, or both pumps are on together.

Loss watch
~~~~~~~~~~

In the locked state the logic watches the signal and the recovered frequency. sig_det reaches the logic through a two-flop synchroniser, and SIGNAL (STATUS[12]) follows it. Loss of signal is declared when the synchronised sig_det falls. Loss of lock is declared when the word count over WATCH_WINDOW reference ticks differs from WATCH_TARGET by more than WATCH_OFFSET in two windows in a row, or when no reference tick arrives for TIMEOUT_EDGES words. With the reset values (64 ticks, 512 words, 2 counts) the offset is about 3,900 ppm, above the 2,000 ppm that the count's own error of one word allows.

Each loss sets its sticky STATUS bit (LOST_SIGNAL or LOST_LOCK), which CONTROL bit 2 (CLEAR_LOSS) clears. If WATCH_RETRAIN is set, the sequencer then retrains from the retry state. Otherwise it stops in the failed state with result 7 (lost signal) or 6 (lost lock). Loss of signal takes precedence when both occur in the same word.

.. list-table:: Registers (16 bits, bus on word_clk)
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - W (reads 0)
     - 0
     - bit 0 start (writing 1 starts or retries), bit 1 clears the bus error, bit 2 CLEAR_LOSS clears LOST_LOCK and LOST_SIGNAL
   * - 0x01
     - STATUS
     - R
     - 0x0000
     - [3:0] state, [6:4] result, [7] error-free window touches code 0 or 63, [8] sticky bus error, [9] checker synchronised, [10] LOST_LOCK (sticky), [11] LOST_SIGNAL (sticky), [12] SIGNAL (synchronised sig_det, live)
   * - 0x02
     - DWELL
     - RW
     - 128
     - words at each code, discarded words included
   * - 0x03
     - DISCARD
     - RW
     - 8
     - words discarded at the start of each dwell, at least 1
   * - 0x04
     - SETTLE
     - RW
     - 256
     - words after hand-over before the code search
   * - 0x05
     - PRESET_WORDS
     - RW
     - 1024
     - preset time in words
   * - 0x06
     - TIMEOUT_EDGES
     - RW
     - 256
     - longest gap between reference ticks while measuring and while locked, in words
   * - 0x07
     - TIMEOUT_BAND
     - RW
     - 1024
     - longest measurement of one band, in words
   * - 0x08
     - TIMEOUT_LOCK
     - RW
     - 10000
     - reference lock time-out for each band tried, in words
   * - 0x09
     - BAND_WINDOW
     - RW
     - 13
     - band window in units of 16 reference cycles (208 cycles)
   * - 0x0A
     - BAND_TARGET
     - RW
     - 104
     - word count at 625 MHz in the band window
   * - 0x0B
     - LOCK_WINDOW
     - RW
     - 125
     - lock window in units of 16 reference cycles (2,000 cycles)
   * - 0x0C
     - LOCK_TARGET
     - RW
     - 1000
     - word count at 625 MHz in the lock window
   * - 0x0D
     - LOCK_TOLERANCE
     - RW
     - 1
     - largest count error accepted, for two windows in a row
   * - 0x0E
     - BAND
     - R
     - 0
     - [2:0] chosen band (0 slowest, 7 fastest)
   * - 0x0F
     - CODE
     - R
     - 32
     - [5:0] current code
   * - 0x10
     - WINDOW
     - R
     - 0
     - [5:0] first and [13:8] last error-free code of the window, cleared at each search start
   * - 0x11
     - ERRORS
     - R
     - 0
     - checker bit errors since its last resynchronisation, saturating
   * - 0x12
     - CLEAN_LOW
     - R
     - 0
     - error-free map, codes 15 to 0
   * - 0x13
     - CLEAN_HIGH
     - R
     - 0
     - error-free map, codes 31 to 16
   * - 0x14
     - FREQ_COUNT
     - R
     - 0
     - last freq_det count
   * - 0x15
     - RATE
     - RW
     - 0
     - bit 0 line rate (0 for 1.25 GBd, 1 for 1.0625 GBd), driven to the lane in the preset state
   * - 0x16
     - CLEAN_2
     - R
     - 0
     - error-free map, codes 47 to 32
   * - 0x17
     - CLEAN_3
     - R
     - 0
     - error-free map, codes 63 to 48
   * - 0x18
     - CENTRE
     - RW
     - 32
     - [5:0] trained code. A write is accepted only in the locked state and inside WINDOW, and reads back the target code
   * - 0x19
     - WATCH
     - RW
     - 0
     - bit 0 WATCH_RETRAIN (retrain after a loss instead of stopping)
   * - 0x1A
     - WATCH_WINDOW
     - RW
     - 64
     - loss-of-lock window in reference ticks of 16 cycles
   * - 0x1B
     - WATCH_TARGET
     - RW
     - 512
     - word count at 625 MHz in the watch window
   * - 0x1C
     - WATCH_OFFSET
     - RW
     - 2
     - largest count error before a window counts as beyond, at least 2

The clean map is cleared at each search start, and only the codes that the search visited (every fourth code and the fine steps) can read as error-free. A write of DISCARD below 1 or of WATCH_OFFSET below 2 is refused and sets the bus error. A CENTRE write outside WINDOW, with bits above [5:0] set, or outside the locked state is refused in the same way and leaves the code where it is. Addresses 0x1D to 0x1F are unmapped. A read of one returns 0 and sets the bus error, and a write to one, or to a read-only register, is ignored and sets it too.

.. list-table:: Results (STATUS[6:4])
   :header-rows: 1

   * - Code
     - Result
   * - 0
     - idle
   * - 1
     - busy
   * - 2
     - locked
   * - 3
     - no reference edges
   * - 4
     - no reference lock
   * - 5
     - no error-free code
   * - 6
     - lost lock after training
   * - 7
     - lost signal after training

The states (STATUS[3:0]) are 0 idle, 1 retry, 2 preset, 3 band measure, 4 band step, 5 reference lock, 6 hand-over, 7 settle, 8 coarse search, 9 centre, 10 locked, 11 failed, 12 preset again for the other band, 13 fine search up (FINE_HIGH), 14 fine search down (FINE_LOW) and 15 aim of the fine search (EDGES). The logic takes 1.5 byte clocks (12 UI) from a byte's capture to the word register, for the earlier byte.

The logic bench runs the logic with the model on the three measured parameter sets of the 63-wire line (one run outside CI, 1.30 CPU minutes):

.. list-table:: Logic bench on the measured parameter sets (RTL with the model)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_95C_1v71
     - ff_n40C_1v89
   * - Window (codes), trained code, band
     - 17 to 49, 32, 3
     - 19 to 49, 32, 5
     - 14 to 50, 31, 1
   * - Lock time, both-edges case (us)
     - 108.2
     - 101.8
     - 92.3
   * - Stopped reference flagged after (words)
     - 258
     - 259
     - 259
   * - 1 % reference step flagged after (words)
     - 1310
     - 891
     - 812

A dead input was flagged as lost signal in 11 words. No loss was flagged in 100,000 words of PRBS7 with the reference 100 ppm above or below the data, at any set. The bench counted 0 failed cases and the reset test 0 unknown bits. Verilator lints the logic clean with -Wall (make rtl).

Logic implementation
--------------------

The logic (hilock_ctrl and its modules) goes through the kit's stock OpenROAD flow on sky130hd by one script, flow/run.sh, with flow/config.mk and the constraints in flow/constraint.sdc (`make flow`). The flow repairs and times both of the kit's library corners, ss_100C_1v60 and ff_n40C_1v95, which are wider than the lane's supply range and so stand for its slow and fast corners. Cell and net delays carry a 5 % derate, early and late, and the flow keeps 0.1 ns of setup and hold margin. The flow bench (benches/flow.py) then loads the routed block (6_final.odb with its extracted SPEF) once at each corner, prints the worst setup and hold slack with the clocks propagated, and counts the router's violations, a DRC check of the final layout and the antenna check.

.. list-table:: Clocks and port delays of the logic
   :header-rows: 1

   * - Clock or port
     - Constraint
     - Reason
   * - byte_clk
     - 4.75 ns
     - the fastest byte clock the logic can see, the typical band at vmid at the fast corner, during the band search
   * - word_clk
     - generated, byte_clk divided by 2 (9.5 ns), on the divider's register
     - the word clock is made inside the logic
   * - ref_clk
     - 6.4 ns, asynchronous to byte_clk; the crossing into freq_det's synchroniser is bounded to one word clock with no hold check
     - the reference comes from the module
   * - byte_in[7:0]
     - 0.191 ns late (deser bench, ss_95C_1v71, tcq_ps) and 0.068 ns early (deser bench, ff_n40C_1v89, tcq_min_ps) after byte_clk's rise
     - the deserialiser's measured clock-to-output delays; the gearbox captures on the falling edge
   * - register bus inputs
     - 0.95 ns after word_clk's fall
     - the training moves the bus on the falling edge, and the block samples it on the next rising edge
   * - band, th, preset, ref_en, data_en, word
     - 1.9 ns before word_clk's rise
     - an allowance for the wires to the analog blocks and the word's user
   * - rst_n
     - false path
     - reset is asserted asynchronously and released through its synchroniser

.. list-table:: Routed logic of the 63-code logic with the loss watch (make flow, branch run 3, outside CI)
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 5,566 (3,512 before the 63 code wires and the 64-bit clean map)
   * - Core utilisation
     - 35 %
   * - Setup slack, slow / fast corner
     - 0.0733 / 1.665 ns
   * - Hold slack, slow / fast corner
     - 0.358 / 0.166 ns
   * - Violations
     - 0 from the router, 1 in the final DRC check (a 0.11 by 0.04 um li1 "NS Metal" sliver on one signal net), 0 antenna
   * - Time, two cores
     - 36.6 minutes, 61 CPU minutes

.. image:: img/hilock_ctrl_layout.png

The range checks of DISCARD, WATCH_OFFSET and CENTRE gate only their own registers, a CENTRE write is checked one word later from registers, and the three time-out compares are registered a word ahead of the state, because the bus data and the time-out compares did not fit in front of the write decode and the state (design note on the bus data compares). A run at 30 % utilisation met timing as well but left three such slivers. The row route_violations stands in the pending list with the single sliver. The picture above is of the release before. One RC extraction serves both corners, since the flow gives no minimum and maximum RC. The bus master's 0.95 ns is an assumption of the logic's user, not a measurement. The word_clk port has no output delay, because it is the clock of the bus master and the word's user and carries no data. The rows route_violations, setup_slack and hold_slack hold these figures in every CI run, and the next CI run will replace the branch run's figures.

Blocks
------

The block figures come from each block's own bench, run with `signoff sim signoff/hilock.toml BENCH --corner tt_27C_1v80`, each block loaded by its real next stage. They were run on the schematics before the decision pair was drawn, except dec_pair's own figures, which come from its extracted layout in the CI run of signoff/hilock_dec.toml, and those of la, la_offset, sigdet and dly_line, which come from branch runs with the extracted pair as their load. CI runs only the benches that carry a row (delay, vco, sense, sense_floor, droop, sigdet and the lane and model benches) and the crossed cases; the others are run while designing.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Figures at tt (block bench, schematic)
   * - bias
     - NMOS-input OTA and low-Vt PMOS pass device force vbg across 24 kohm of res_high_po, with a start-up path. Mirrors give vbn, the pump currents (ibup, ibref), vcm (10 uA into 130 kohm), vmid, which a single-stage buffer with a 100 uA tail drives, and sd_ref, a 10 uA sink (M21) for the signal detect's threshold string.
     - unit tail 49.8 uA, ibup 10.04 uA, ibref 10.04 uA (before ibdn was removed), vcm 1.296 V, vmid 0.903 V (divider 0.900 V), 265 uA own current, starts from 0 V. With sd_ref added, vbn, vcm and vmid read 0.95944, 1.2959 and 0.90256 V, unchanged.
   * - rx_term
     - 2 x 50 ohm of res_high_po (heads included) to vcm, 3.7 pF MIM on the tap
     - 100.1 ohm differential at 625 MHz
   * - la
     - three stages of la_stage in parallel groups of 2, 2 and 3, low-Vt NMOS pairs, res_high_po loads, weak cross-coupled pairs, and la_offset from the outputs back to the first stage's loads (see Offset loop)
     - 28.67 dB, 1.215 GHz, 3.654 mA with the offset loop (28.70 dB, 1.270 GHz, 3.554 mA without it), closed-loop corner 60.3 kHz, loaded by dec_pair, the detector's data converter and sigdet
   * - la_offset
     - two 2 Mohm res_xhigh_po (W 0.35 um, L 270 um) and a 2.3 pF MIM (34 um by 34 um) low-pass the output pair, whose filtered difference drives an NMOS pair (W 20 um, L 0.5 um) on a 100 uA tail (two unit tails), its drains on the first stage's outputs
     - la bench, see Offset loop
   * - sigdet
     - dp and dn through 200 fF MIM into an NMOS max-follower rectifier (4 um by 1 um), a replica rectifier switched between two taps of a poly string on sd_ref, a two-stage comparator and a Schmitt output (see Signal detect)
     - sigdet bench, 41.9 uA, 20.5 fF on each of dp and dn
   * - dec_pair
     - clock buffer 0.3 V below the data's common mode, and for each phase FF1 into FF2, eight CML latches with 14 um hold pairs, drawn (see Decision pair layout)
     - extracted layout: 0 errors over 254 bits at the window centre, error-free clock window 787.5 ps (0.98 UI) with clean 0.8 Vppd data from 400 ohm and 780.7 ps (0.976 UI) at 0.1 Vppd, 4.47 mA. The window holds no channel or amplifier ISI, so it is not the clock phase margin.
   * - ck_replica
     - a copy of dec_pair's clock buffer with its decoupling, loaded by dummy gates equal to the latches' sixteen clock gates and by the drawn pair's extracted clock wiring as estimated loads (25 fF a side, 9.6 fF between the lines), in the detector's clock path
     - its clock edge lay within 1 ps of the schematic pair's at every corner, driven by the same delay line. It has not been compared edge for edge with the extracted pair.
   * - dly_line
     - input stage, nine loaded CML stages and an output buffer, 63 NMOS capacitors (2.3 um by 1 um, inverted) switched from the far plate by th0 to th62, seven a stage in round robin (see Delay line)
     - largest step 27.0 ps, range 1294 ps, 609 ps at code 0, 2.22 mA, loaded by dec_pair and the deserialiser's clock converter
   * - vco
     - four current-starved pseudo-differential stages with half-strength starved latches and 3.4 fF of wire on each node, I from stage 0 and Q from stage 2, a native follower from vctrl into res_high_po and a low-Vt diode, one fixed unit so that the ring runs at 0 V, band legs of 104 + 13, 26 and 52 units against a 118-unit reference switched by band0 to band2, 21 more reference units switched by rate, a start-up detector on stage 0, CML output buffers
     - vco bench, biased by the bias block and loaded by both delay lines and the Q converter (see Oscillator): 625 MHz in band 3 at 0.761 V, Kvco 146 MHz/V there, cover_pct 9.10, cover_1g0625_pct 8.70, every band runs from 0 V to vdd at both rates
   * - cml2cmos
     - self-biased NMOS-pair amplifiers with low-Vt PMOS mirror loads, matched true and complement outputs
     - 206 ps, duty 50.5 %, skew 7.6 ps, 309 uA, loaded by the deserialiser's and the detector's clock inputs (the crossed-corner run at the locked corner)
   * - pd
     - half-rate Hogge detector: four transmission-gate latches and two XORs
     - zero net pump charge 41.8 ps after the bit centre, 5.09 uA/UI, Error 382 ps, Reference 796 ps
   * - cp
     - steered mirrors with dump followers, enable gate, up and down currents from the one ibup reference through a 2:1 mirror in common-centroid rows
     - 9.86 to 9.97 uA up and 4.92 to 5.03 uA down over vctrl 0.35 to 1.35 V on a 10 uA bench reference, under 0.002 nA leakage when disabled, up/down ratio 1.984 mean with 0.0110 sigma over mean in 30 mismatch samples (row pump_ratio_sigma)
   * - lpf
     - 8.2 kohm res_high_po, 200 pF MIM (C1), 0.5 pF MIM (C2), transmission-gate preset switches to vctrl and to C1
     - R 8.20 kohm, C1 200.0 pF, C2 0.52 pF, preset from an empty C1 within 5 mV of vmid in 3.47 us
   * - deser
     - 19 dynamic transmission-gate flip-flops, divide-by-4 Johnson counter with no reset
     - 0 errors over 19 bytes, byte_clk 156.26 MHz, byte outputs 104 to 145 ps after byte_clk rises, 138 uA
   * - pfd
     - three-state detector with static flip-flops, reset from both outputs
     - into cp_ref: 10.1 uA of average pump current a UI of phase at +-2 ps, 0.99 of that at +-20 ps, so no dead zone
   * - cp_ref
     - balanced pump like cp, down current copied from the up current's reference, own enable
     - 10.20 uA up, 10.28 uA down at vctrl 0.9 V, 1.79 % worst mismatch over 0.35 to 1.35 V
   * - div4
     - two-stage Johnson counter of the deserialiser's flip-flop, on both outputs of the Q converter
     - divides by 4 from 467 to 935 MHz in (band 0 at 0 V to band 3 at vdd), duty 49.7 to 49.9 %

Offset loop
-----------

The amplifier is DC-coupled from the termination to the latches, so it cancels its own offset with a slow loop around all three stages (la_offset). Two 2 Mohm res_xhigh_po resistors and a 2.3 pF MIM capacitor across their far ends low-pass the output pair at about 17 kHz. The filtered difference drives an NMOS pair (W 20 um, L 0.5 um) on 100 uA, and its drains pull current out of the first stage's loads. The loop lowers the DC gain by 11.6 dB at tt, which lifts the high-pass corner to about 60 kHz, well below the 9.8 MHz line spacing of PRBS7 at 1.25 GBd. Each output carries 15 fF of estimated wire load toward the loop and each mid1 net 3.6 fF. The transient decks start from the operating point, where the capacitor already holds the settled state, so no bits are spent settling the loop.

.. list-table:: Offset loop (la bench, ac sweep, schematic, branch runs outside CI)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Bandwidth (GHz)
     - Current (mA)
     - Closed-loop corner (kHz)
     - One-pole droop at 1.25 / 1.0625 GBd
   * - tt_27C_1v80
     - 28.67
     - 1.215
     - 3.654
     - 60.3
     - 0.94 / 1.10 %
   * - ss_95C_1v71
     - 26.57
     - 1.010
     - 3.140
     - 39.3
     - 0.61 / 0.72 %
   * - ff_n40C_1v89
     - 30.02
     - 1.553
     - 4.351
     - 90.9
     - 1.41 / 1.65 %

The closed-loop corner is where the gain from the pads falls 3 dB below its value at 10 MHz, and the one-pole droop is calculated from it over 31 bits. At the crossed corners the closed-loop corner lies between 45 kHz (ff_95C_1v71) and 83 kHz (ss_n40C_1v71). The bandwidth falls by 4 % at tt against the amplifier without the loop, mostly from the wire load toward the loop.

Over 40 mismatch samples at tt (`make la-offset`, la bench, schematic) the residual offset is 0.585 mV sigma referred to the pads, against 3.0 mV over 80 samples without the loop, and 15.9 mV sigma at the latch input, against 77 mV. The model takes three sigma, 1.755 mV, as la_offset at every corner.

The droop bench sends PRBS7 with one inserted run of 31 ones and one of 31 zeros through the channel at 20 mVppd launched, at 1.25 GBd and at 1.0625 GBd. It reads the latch input once a UI at the centre of the latch input's own eye, which is found from its zero crossings folded on the UI, and counts errors with the decision pair clocked from the bench clock. The row offset_droop allows 2 %, the worse of both runs at both rates.

.. list-table:: Droop bench, 20 mVppd launched (schematic, dec_pair extracted, 63-wire line, branch runs outside CI)
   :header-rows: 1

   * - Corner
     - Droop at 1.25 GBd
     - Droop at 1.0625 GBd
     - Errors
   * - tt_27C_1v80
     - 0.197 %
     - 0.388 %
     - 0 in 376 bits
   * - ss_95C_1v71
     - 0.125 %
     - 0.263 %
     - 0 in 376 bits
   * - ff_n40C_1v89
     - 0.351 %
     - 0.594 %
     - 0 in 376 bits
   * - tt_27C_1v80, 8 mVppd launched
     - 0.256 %
     - 0.541 %
     - 0 in 376 bits

The droop is smaller than one pole's, because the amplifier compresses at 20 mVppd, and at 8 mVppd it grows but stays below one pole's. The 8 mVppd run called the bench script with `--launch-mvppd 8` on the netlist of the tt run. The channel's slow tail may still rise during a run, which was not checked on its own. The planted fault la_offset_cap_small shrinks the capacitor to a twentieth of its area, and offset_droop then reads 8.42 % at ff_n40C_1v89 and 5.37 % at tt_27C_1v80. The margin bench at ss_95C_1v71 gives 0.9313 UI with the loop, as without it (31-wire line).

Signal detect
-------------

sigdet rectifies the amplifier's output. dp and dn are coupled through 200 fF MIM into an NMOS max-follower pair (4 um by 1 um), biased from vg through 1 Mohm on a 3 uA tail, with a 512 fF hold capacitor and a 3.5 ns RC filter behind it. A replica rectifier sets the reference. Its gate switches between two taps of a poly string carrying sd_ref's 10 uA, 54.6 mV above vg while the signal is lost and about 53.6 mV while it is present. A two-stage comparator (12 uA tail, low-Vt input pair of 32 um by 2 um) and a Schmitt output drive sig_det rail to rail, and 200 fF on the tap select swamps the switches' charge injection. Most of the hysteresis comes from the rectifier, which discharges slowly after a fall in swing, and from the comparator, which needs a few mV of overdrive to flip within a step. The detector draws 41.9 / 38.2 / 49.5 uA at tt / ss / ff and loads dp and dn with 20.5 fF each.

The sigdet bench launches PRBS7 through the channel into the real front end, with the decision pair clocked through its delay line, because the pair's kickback on dp and dn is common mode and a max follower responds to it. sig_det starts low from the operating point, so the bench first rises from 11 to 21 mVppd and then falls from 13 to 4 mVppd, in 1 mV steps of 14 bits. It reads sig_det at the end of each step, 10.1 ns after that step's swing reaches the amplifier's output, and follows an edge in progress there for up to 6.4 ns, because the output's edges take up to 3 ns where the comparator drifts slowly through its trip. The assert figure is the swing below which sig_det stays low, the release figure the swing above which it stays high, and the hysteresis figure their difference less two steps, a lower bound. A threshold outside its sweep fails the bench (design note on the sigdet bench's cost).

.. list-table:: Signal detect thresholds, launched swing (sigdet bench, schematic, dec_pair extracted, CI 357a7ef, 1.6 to 1.8 CPU minutes a run at tt and ss, 4.0 at ff; the branch runs outside CI before it gave the same thresholds)
   :header-rows: 1

   * - Corner
     - Assert (at least 4 mVppd)
     - Release (at most 20 mVppd)
     - Hysteresis bound (at least 1 mVppd)
   * - tt_27C_1v80
     - 8
     - 15
     - 5
   * - ss_95C_1v71
     - 6
     - 19
     - 11
   * - ff_n40C_1v89
     - 9
     - 15
     - 4
   * - tt_27C_1v80, mismatch samples 1 to 16 except 9
     - 6 to 10
     - 15 to 19
     - 5 to 8

The release figure carries the comparator's delay. At ss_95C_1v71 the filtered rectifier crosses the upper tap's reference near 15 mVppd, but sig_det rises only at 19 mVppd (design note on the comparator's delay).

The comparator's input pair is low-Vt PMOS, which matches worst of the kit's devices (10.9 mV um), so it is 32 um by 2 um, and the string's taps were re-chosen so that the thresholds sit near the middle of the rows' window. Over the 16 mismatch samples at tt, 15 samples meet all three rows (see the table). Sample 9 asserts below 4 mVppd, because its rectifier and string read about 4.8 mV high and its comparator trips about 4 mV early, and the three mismatch rows stand in the pending list after three attempts. Near the thresholds the filtered rectifier gains only 1.2 to 3.5 mV for each mVppd launched, and the comparator needs 3 to 6.5 mV of overdrive to flip within a step (design note on the signal detect's mismatch).

Delay line
----------

The decision and detector clocks each pass a dly_line: an input stage, nine loaded CML stages and an output buffer, biased from the bias block's vbn. Its 63 loads are inverted NMOS capacitors of 2.3 um by 1 um, each switched from its far plate by an inverter (1 um by 0.15 um), dealt round-robin over the nine stages, seven a stage. The decision line takes th0 to th62, and the detector's line has 34 of its 63 loads fixed in. One line draws 2.22 mA at tt.

.. list-table:: Delay bench (schematic, dec_pair extracted, branch runs outside CI)
   :header-rows: 1

   * - Corner
     - Monotonic range, bias block (ideal tail bias)
     - Largest step, bias block (ideal tail bias)
     - Code 0 delay, ideal tail bias
   * - tt_27C_1v80
     - no run recorded (1294 ps)
     - no run recorded (27.0 ps)
     - 609 ps
   * - ss_95C_1v71
     - 1369 ps (1370 ps)
     - 31.06 ps (30.7 ps)
     - 713 ps
   * - ff_n40C_1v89
     - 1168 ps (1182 ps)
     - 21.9 ps (22.8 ps)
     - 512 ps

The rows delay_range (480 ps) and delay_range_ui (1035 ps, 1.1 UI of 1.0625 GBd) are held at the fast corner, and delay_step (40 ps) at the slow corner. The steps fall along the line, from about 29 ps to 14 ps at the slow corner, because the stages' time constants grow toward the half-period as their loads come in, so the training centres the code in delay from the measured table rather than in codes. The output swing falls as the loads come in, to 465 mVppd at code 63 at ss_95C_1v71 and to 164 mVppd at the crossed corner ss_95C_1v71_rclow, where a search could find its late edge early. This is not fixed (design note on the delay line's range).

With 34 loads on the detector's line the eye's centre falls at code 31.3 / 32.0 / 31.0 at tt / ss / ff, with at least 534 ps of line on either side, more than half a UI of 1.0625 GBd (block measurements' clock-path deck, schematic, design note on the detector line count). The line is longer than a UI of 1.25 GBd, so it also reaches the neighbouring eyes, and the run about the centre is the widest.

Decision pair layout
--------------------

The decision pair with its clock buffer is the one drawn block. One Magic script (layout/dec_pair.tcl, run by ``make layout``) places the kit's own device generators and draws every wire by hand-computed boxes, and ``make layout-png`` draws the picture below from the GDS. Every bench that uses dec_pair, the lane, the margin bench and the block benches of the amplifier and the delay line included, simulates the extracted netlist (capacitance only), and the schematic has lost its estimated clock wire loads. The other blocks are still schematics with estimated wire loads.

.. image:: img/dec_pair_layout.png

The block is 114.0 um by 35.6 um (4058 um2). It is one row of nine columns: the clock buffer with its tails and the vbn MIM in the middle, the four latches of phase 1 to its right, and the same latch mirrored for phase 0 to its left. Each differential pair is drawn as two fingers a device in A B B A order with dummy poly at both ends, the tails as fingers of W = 4 um with dummy poly, and the two loads of each latch side by side in one array between two dummy resistors. The schematic's L of each load is the body between the heads, and the heads add about 220 ohm, so each load is 1.0 kohm as drawn. The buffer's output drops onto two met4 lines in each half, which cross at the buffer, so both phases see the same length of clock wire.

.. list-table:: Drawn decision pair, signoff run of signoff/hilock_dec.toml in CI
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no violation in either deck
   * - LVS, Magic extraction against the schematic in netgen
     - 79 devices and 11 ports match (144 transistors extracted, parallel fingers merged)
   * - Extraction
     - 421.9 fF of wiring, capacitance only
   * - decision_window, 100 mVppd PRBS7 from 400 ohm a side, 254 bits at each phase (at least 0.8 UI)
     - 0.976 / 0.968 / 0.976 UI at tt / ss / ff (780.7 / 774.4 / 780.8 ps), met
   * - Planted layout slip (a drain via of a hold pair left out)
     - caught by LVS (75 nfet_01v8 in the layout against 59 in the schematic, with parallel devices as one)

The extracted clock lines carry 33.6 fF (clkp) and 33.9 fF (clkn) of wiring each, of which 12.7 and 13.2 fF is to vss and 9.6 fF lies between clkp and clkn. ck_replica, the copy of the buffer in the detector's clock path, carries the same wiring as estimated loads (25 fF a side and 9.6 fF between the lines), so that the detector's clock keeps the decision clock's delay.

Oscillator
----------

The ring is the first lane's four-stage current-starved ring on vdd, with eight bands, a rate bit and a start-up detector. The band reaches the ring only through the starve bias: legs of 104 units (base), 13 (band0), 26 (band1) and 52 (band2) against a 118-unit reference diode, so the starve current rises in equal steps of 13 units from 0.881 to 1.653 of the reference, and the bands step by 12.5 % at the bottom and 6.7 % at the top. The rate bit switches 21 more units into the reference, so every band runs at about 0.85 of its frequency and the ring holds 531.25 MHz for 1.0625 GBd. A threshold current (an lvt PMOS's source-gate voltage held across an n-diffusion resistor) replaces about 15 uA of the fixed 50 uA unit in the ring's reference, so that the reference falls when hot and cancels most of the stages' own temperature coefficient. The logic drives band2..band0 and rate (the RATE register, reset to 1.25 GBd), and changes them only under preset. The specification asks for four bands. Eight are used, because four bands of 15 % cover a process spread of about 1.77 and the crossed corners need about 2.06 (design review, N1).

The vco bench biases the ring from the bias block, loads it as the lane does (both delay lines' input stages, the Q converter and the wire loads) and sets no initial condition except the latched state that it tests. It finds the band with the widest cover about each rate's centre over vctrl 0.35 to 1.35 V, the lock point and Kvco there, the frequency move after a supply step, the start-up time and the frequency over temperature.

.. list-table:: vco bench, schematic, CI fce0434 (signoff/hilock.toml at the locked corners, signoff/hilock_crossed.toml at the crossed ones)
   :header-rows: 1

   * - Corner
     - Band at 625 MHz, vctrl (V)
     - Kvco (MHz/V)
     - cover_pct (vco_band, at least 5 %)
     - cover_1g0625_pct (at least 5 %)
     - start_ns (ring_start, at most 100)
     - supply_kvco_ratio (ring_supply_sensitivity, at most 0.08)
     - temp_dev_pct (ring_temperature, at most 3 %)
     - CPU (min)
   * - tt_27C_1v80
     - 3, 0.759
     - 148.6
     - 9.23
     - 9.01
     - 11.31
     - 1.07
     - 0.46
     - 3.36
   * - ss_95C_1v71
     - 5, 0.897
     - 100.4
     - 6.69
     - 9.24
     - 13.44
     - 3.38
     - 0.91
     - 3.02
   * - ff_n40C_1v89
     - 1, 0.935
     - 165.8
     - 10.99
     - 12.77
     - 10.63
     - 0.49
     - 0.94
     - 5.20
   * - ss_n40C_1v71
     - 5, 0.948
     - 96.9
     - 5.99
     - 7.54
     - 12.38
     - 5.32
     - 0.90
     - 2.62
   * - ff_95C_1v71
     - 1, 0.875
     - 147.6
     - 10.53
     - 11.23
     - 10.06
     - 0.79
     - 2.10
     - 3.07
   * - ss_95C_1v71_rclow
     - 2, 0.870
     - 101.6
     - 7.19
     - 7.83
     - 10.69
     - 3.23
     - 1.13
     - 2.91
   * - ff_n40C_1v89_rchigh
     - 4, 0.865
     - 165.0
     - 12.52
     - 11.66
     - 16.84
     - 0.64
     - 0.72
     - 3.90

The ring oscillates in every band at both rates at every corner (osc_all = 1). The lock-point Kvco at the slow corners (96.9 to 101.6 MHz/V) lies below the 105 MHz/V of the loop's design range, and the model's jitter rows at ss_95C_1v71 are met with it (Model). The vco bench at ff_n40C_1v89 took 5.2 CPU minutes in CI, just above its aim of 5.

Supply rejection
~~~~~~~~~~~~~~~~

The ring's frequency move is measured as it acts in the lane: vdd steps down by 50 mV in 2 ns at the lock point with vctrl held by the loop filter, and the bench compares the first 8 periods after the step with the periods before it. The ring runs on vdd, so it moves by 1.07 / 3.38 / 0.49 of Kvco at tt / ss / ff (CI fce0434), against the 0.08 of the row, and the row stands in the pending list with its three attempts. A regulated ring on a rail from vbg was built and measured on its schematic (0.15 / 0.64 / 0.04 of Kvco), but it put the lock-point Kvco at 183 / 100 / 228 MHz/V and the model's jitter-transfer bandwidth at 3.82 MHz at tt, so it was not adopted (design note on the regulator not adopted). Wider stage switches on vdd gave 1.11 / 3.38 / 0.45 and lost 625 MHz at ss_n40C_1v71, and the stages on a rail near 1.5 V lost speed and control range at ss while the pass device had too little headroom (design note on the ring's supply attempts). Of the ring's move at ss, about 285 MHz/V comes through the stages and 67 through the control path, so the row needs a ring made for a rail of 1.2 to 1.3 V.

The model takes the ring's move and the clock paths' supply sensitivity from its block measurements at each corner and prints supply_step_ui, the sampling point's largest move after a 50 mV step in 2 ns, down or up. With the ring on vdd the proportional path cannot hold the step (the estimate dF / (Kvco K R) is well above 1 UI at tt and ss), so the model's loop slips cycles after it: 383 / 769 / 7.4 UI at tt / ss / ff (model bench, CI fce0434). The row supply_step_ui (at most 0.1 UI) stands in the pending list. No loop gain that the jitter-transfer rows allow holds the step: a filter resistor twice as large still slips and puts the bandwidth at 6.8 MHz (design note on the model's supply step). With the first lane's typical parameters and the ring held to 0.08 of Kvco, which its own row allows, the model gave 0.078 UI.

.. list-table:: Lane under a 50 mV supply step at ss_95C_1v71 (``make lane-supply-step``, schematic with the extracted decision pair)
   :header-rows: 1

   * - Ring
     - Start
     - Errors in 328 compared bits (64 before the step)
     - lane_step_ui
     - Model on the same block measurements
   * - First lane's ring
     - band 2, vctrl 0.735 V, code 17
     - 117
     - 4.38 UI, still slipping
     - slips
   * - Eight-band ring, before its temperature compensation
     - band 5, vctrl 0.829 V, code 17
     - 126
     - 5.10 UI, still slipping
     - ring -19.7 MHz, 3.32 UI through the proportional path, 852 UI slip

The transistor lane loses lock on the step, as the model predicts. The compensation moved the ring's supply figure at ss only from 3.93 to 3.38 of Kvco, so the run was not repeated on the compensated ring (design note on the lane under a supply step).

Start-up
~~~~~~~~

A ring of four pseudo-differential stages has a latched state with p = n at every stage, and a noiseless transient of a symmetric ring stays in it. A detector on stage 0 breaks the symmetry: an NMOS stack pulls s0n down while s0p and s0n are both high, and a low-Vt PMOS stack pulls it up while both are low. Both read stage 0 through a 5 ns filter of res_high_po and MIM, so they stay nearly off while the ring runs. The detector costs about 6.7 % of frequency at tt, which the bands absorb, and moves the ring's duty cycle from 50.0 to 48.4 % and I to Q from 90.0 to 88.7 degrees (design note on the start-up detector). The vco bench releases the ring from the latched state with stages 0 and 2 high, and ramps the supply from 0 V in 1 us with no initial condition, and start_ns is the later of the two times to five full swings.

Temperature
~~~~~~~~~~~

The stages run faster when hot, and so did the control current. The threshold current in the reference falls by about 0.5 %/C (18.9 / 14.0 / 9.8 uA at -40 / 27 / 95 C at tt), so the reference current moves from 60.8 uA at -40 C to 56.4 uA at 95 C where it rose from 55.9 to 60.2 uA, with its 27 C sum, lock point and Kvco unchanged (design note on the ring's temperature attempts). At the 27 C lock point's vctrl the ring moves 0.46 / 0.91 / 0.94 % over -40 to 95 C at tt / ss / ff, and at most 2.10 % at the crossed corners (vco bench, CI fce0434), against the 3 % of ring_temperature. The threshold current follows the process (17.6 uA at ss, 10.7 uA at ff), which the band search absorbs.

The model trains at one end of the range, ramps the temperature to the other end over 1 ms and prints the lowest and highest vctrl reached, which must stay inside 0.35 to 1.35 V (temperature_track_min and temperature_track_max):

.. list-table:: Temperature ramp after training (model, on the model bench's block measurements in CI fce0434)
   :header-rows: 1

   * - Corner
     - Lowest vctrl over both ramps (V)
     - Highest vctrl over both ramps (V)
   * - tt_27C_1v80
     - 0.756
     - 0.786
   * - ss_95C_1v71
     - 0.894
     - 0.951
   * - ff_n40C_1v89
     - 0.867
     - 0.944

Before the compensation the tracks reached 0.210 V (tt, trained cold) and 1.523 V (ss, trained hot).

Reference loop
--------------

The ring's Q phase passes through a converter to div4, a two-stage Johnson counter, and the PFD compares its output with ref_clk. The PFD is three-state with static flip-flops, and its reset is taken from both outputs, so both are high before it starts, which leaves no dead zone. cp_ref is a balanced pump with its own enable, with its down current copied from its up current's reference. vmid comes from a buffer in the bias block, and preset connects it both to vctrl and straight to C1, so that a preset from an empty C1 settles within the sequencer's preset time.

.. list-table:: Reference loop blocks (block benches, schematic, `signoff sim signoff/hilock.toml BENCH --corner C` on the reference-loop cells as committed)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_95C_1v71
     - ff_n40C_1v89
   * - pfd into cp_ref: slope at +-2 ps over slope at +-20 ps (1 means no dead zone)
     - 0.990
     - 0.994
     - 0.980
   * - cp_ref: up and down mismatch, worst over vctrl 0.35 to 1.35 V (limit 5 %)
     - 1.79 %
     - 2.04 %
     - 1.89 %
   * - div4: divides by 4 at band 3 with vctrl at vdd, and at band 0 with vctrl at 0 V
     - 935 and 467 MHz in
     - 785 and 426 MHz in
     - 1113 and 529 MHz in
   * - lpf: preset from an empty C1 within 5 mV of vmid (the sequencer presets for 1024 words, 9.75 us at the fastest word clock)
     - 3.47 us
     - 5.02 us
     - 2.31 us

The transistor clock path with the reference loop closed (ring in band 1, converter, div4, PFD, cp_ref, the disabled data pump, filter and bias) was run from preset release at vmid at the typical corner with `make refloop-run` (29.4 CPU minutes, schematic). The ring starts at 647.4 MHz and stays within 0.1 % of 625 MHz from 8.12 us after release, with vctrl settling at 0.698 V. The model, started from the same point (band 1, vctrl at vmid, the reference pump enabled), stays within 0.1 % from 7.60 us and settles at 0.704 V. The plot shows both.

.. image:: img/refloop_tt.png

Floorplan and wire loads
------------------------

Apart from the decision pair, which is drawn at 114.0 um by 35.6 um inside its slot below, no block is drawn, so the lane's nets carry estimated wire loads from this floorplan sketch. The lane is 430 um by 540 um (0.23 mm2). C1 (110 plates of cap_mim_m3_1, 30 um by 30 um, 200 pF) fills the bottom 290 um, and the circuit blocks sit in four rows above it.

.. list-table:: Floorplan sketch
   :header-rows: 1

   * - Block
     - x (um)
     - y (um)
     - Width (um)
     - Height (um)
   * - lpf C1
     - 0
     - 0
     - 430
     - 290
   * - bias
     - 0
     - 295
     - 60
     - 60
   * - vco
     - 65
     - 295
     - 90
     - 60
   * - lpf R, C2 and preset switches
     - 160
     - 295
     - 40
     - 60
   * - cp
     - 205
     - 295
     - 50
     - 60
   * - pd
     - 260
     - 295
     - 40
     - 60
   * - reference loop (Q converter, div4, pfd, cp_ref)
     - 305
     - 295
     - 125
     - 60
   * - dly_line, detector
     - 65
     - 360
     - 160
     - 40
   * - ck_replica
     - 230
     - 360
     - 30
     - 40
   * - cml2cmos, detector clock
     - 265
     - 360
     - 20
     - 40
   * - dly_line, decision
     - 65
     - 405
     - 160
     - 40
   * - cml2cmos, detector data
     - 230
     - 405
     - 20
     - 40
   * - cml2cmos, deserialiser clock
     - 255
     - 405
     - 20
     - 40
   * - rx_term
     - 0
     - 450
     - 45
     - 90
   * - la
     - 50
     - 450
     - 100
     - 90
   * - dec_pair
     - 160
     - 450
     - 130
     - 90
   * - cml2cmos, data
     - 295
     - 450
     - 25
     - 90
   * - deser
     - 325
     - 450
     - 105
     - 90

Every net between the blocks is taken as met2, 0.3 um wide at 0.3 um spacing. From the kit's capacitance values in its Magic technology file, that is 0.18 fF/um (area, fringe on both edges, and the coupling to a neighbour on each side taken to ground). The ring's own nodes are taken as 20 um of met1 at 0.17 fF/um. Each length is the Manhattan distance between the pins in the sketch plus about 10 um inside the blocks, and each load is a capacitor marked "estimated wire load" in spice/rx_lane.spice or the cell.

.. list-table:: Estimated wire loads
   :header-rows: 1

   * - Net
     - From, to
     - Length (um)
     - Load a side (fF)
   * - dp, dn
     - la to dec_pair and the detector's data converter
     - 165
     - 30
   * - ip, in
     - vco to both delay lines
     - 115
     - 21
   * - qp, qn
     - vco to the Q converter
     - 155
     - 28
   * - ckdp, ckdn
     - decision line to dec_pair and the deserialiser's clock converter
     - 65
     - 11.7
   * - d0p, d0n, d1p, d1n
     - dec_pair to the data converters
     - 15
     - 2.7
   * - ckfp, ckfn and ckrp, ckrn
     - detector line to ck_replica, and on to its converter
     - 15 each
     - 2.7
   * - ckpd, ckpdb
     - detector clock converter to pd
     - 40
     - 7.2
   * - dc, dcb
     - detector data converter to pd (dcb a matched dummy)
     - 110
     - 20
   * - err, ref
     - pd to cp
     - 55
     - 9.9
   * - vctrl
     - cp and filter to vco
     - 120
     - 22
   * - d0, d1
     - data converters to deser
     - 15
     - 2.7
   * - ckc, ckcb
     - deserialiser clock converter to deser
     - 90
     - 16.2
   * - ref_clk, fbclk
     - logic and div4 to pfd
     - about 220
     - 40
   * - refup, refdn
     - pfd to cp_ref
     - about 55
     - 10
   * - s0p to s3n
     - ring nodes inside the vco
     - 20 (met1)
     - 3.4
   * - outp, outn toward the offset loop, mid1p, mid1n
     - inside la, to la_offset and back to the first stage
     - estimated in the cell
     - 15 and 3.6
   * - sd_ref
     - bias to sigdet
     - 60
     - 10.8
   * - sig_det
     - sigdet to the logic
     - 200
     - 36 (one line)

The static nets (vbn, the bias currents, vcm, vmid, band, th, preset and the enables) carry no wire load, because their capacitance only slows their settling. The ring's loads slowed it by about 27 %, so its starve devices were widened 1.35 times to keep 625 MHz inside a band at every corner.

Model
-----

The model's figures on the lane with the offset loop, the signal detect and the 63-wire delay line come from the model bench in the clean-clone CI run of 357a7ef, which measured every block at each corner (the decision pair extracted) and ran the model with the C training on those parameters. The parameter sets committed in tests/cases for the logic bench were measured on the same circuits by `make model-params`.

.. list-table:: Model bench, CI 357a7ef (model on block measurements of the schematic with the extracted pair)
   :header-rows: 1

   * - Corner
     - Band, code, vctrl (V)
     - jtf bandwidth (MHz)
     - jtf peaking (dB)
     - jtol, worst of four start phases (UIpp)
     - Lock (us)
     - Sampling margin (UI)
     - Jitter generation (mUI rms)
   * - tt_27C_1v80
     - 3, 31, 0.759
     - 2.83
     - 0.30
     - 0.599
     - 102.9
     - 0.459
     - 4.94
   * - ss_95C_1v71
     - 5, 32, 0.896
     - 2.19
     - 0.27
     - 0.582
     - 99.5
     - 0.463
     - 5.31
   * - ff_n40C_1v89
     - 1, 31, 0.937
     - 2.84
     - 0.36
     - 0.615
     - 88.8
     - 0.470
     - 6.36

The same runs print supply_step_ui 384 / 775 / 10.4 UI (pending, set by the ring's supply move) and vctrl between 0.756 and 0.952 V over both temperature ramps (temperature_track_min and temperature_track_max).

The rest of this section describes the model and gives the figures of the release before, on the first lane's ring with four bands, from the CI run of 18cec37.

The model is real-number SystemVerilog, compiled with the RTL and the C training by Verilator (make model). It steps the loop once a UI and keeps the ring's phase as a real number, and it produces byte_clk's edges at real-valued times, so that the logic runs on the model's own recovered clock. The data's crossings at FF1's input are worked out once for each position of the PRBS7 period from the channel's pulse response and a three-pole amplifier with its limit. The half-rate Hogge detector makes Error and Reference pulses from those crossings and the detector's clock edges, and the data pump's current is spread into the filter (R, C1, C2 and the preset to vmid). The ring follows vctrl from its table after the loop delay. The reference loop (three-state PFD, divide by 4 of the Q phase, balanced pump) and the deserialiser are event based. The sampling instant at FF1 is the detector's lock point carried through the paths: the data converter's delay, half a UI, the detector's zero, and the difference of the two clock paths at the code.

Its parameters are measured on the transistors at the same corner by the block measurements (python/hilock/blocks.py) and read at run time from a parameter file. The reader refuses a missing, unknown, repeated, miscounted or garbled key, and the model stops on a broken invariant: vctrl outside 0 V to vdd or not a number, a frequency table that does not rise with vctrl, a code that is not a thermometer or moves by more than one step, a band change without preset, or a closed eye.

.. list-table:: Model parameters of the release before, 31-wire line (block measurements, schematic, `make model-params`)
   :header-rows: 1

   * - Parameter
     - tt_27C_1v80
     - ss_95C_1v71
     - ff_n40C_1v89
   * - band at vmid, vctrl at 625 MHz (V)
     - 1, 0.7039
     - 2, 0.7373
     - 0, 0.7847
   * - Kvco at the lock point (MHz/V)
     - 152.6
     - 109.1
     - 174.3
   * - ring supply sensitivity at the lock point (MHz/V)
     - 67.9
     - 217.7
     - 13.2
   * - data pump up, down (uA)
     - 10.20, 4.99
     - 8.87, 4.34
     - 12.02, 5.92
   * - reference pump up, down (uA)
     - 10.20, 10.23
     - 8.87, 8.90
     - 12.02, 12.09
   * - detector zero after the bit centre (ps), gain (uA/UI)
     - 50.7, 5.73
     - 62.3, 6.05
     - 39.4, 6.29
   * - R (kohm), C1 (pF), C2 (pF)
     - 8.27, 200.0, 0.586
     - 9.72, 224.4, 0.652
     - 6.89, 176.9, 0.524
   * - vmid (V), preset path (kohm)
     - 0.903, 3.18
     - 0.858, 4.08
     - 0.948, 2.52
   * - loop delay, vctrl to ring (ns)
     - 3.99
     - 4.58
     - 3.04
   * - decision clock path at code 0, 16, 31 of the 31-wire line (ps)
     - 396, 782, 1094
     - 470, 912, 1239
     - 326, 649, 933
   * - detector clock path, data converter (ps)
     - 1038, 218
     - 1251, 288
     - 839, 161
   * - amplifier gain, bandwidth (GHz), limit (mV)
     - 27.2, 1.28, 380
     - 21.4, 1.06, 381
     - 31.8, 1.63, 380
   * - latch offset (mV), aperture (ps)
     - 0, 59
     - 0, 72
     - 0, 47
   * - channel pulse peak (mV)
     - 391
     - 421
     - 358

These parameters were measured with the schematic decision pair, before it was drawn. The sets that the logic bench now reads from tests/cases (tests/cases/model_params_CORNER.txt) were measured again by `make model-params` on the 63-wire line with the offset loop and the signal detect. Their decision clock path is 654 / 1400 / 1937 ps at codes 0 / 32 / 63 at tt, 778 / 1608 / 2137 ps at ss and 537 / 1177 / 1702 ps at ff, and their la_offset is 1.755 mV at every corner. The model bench in CI measures every parameter again at each corner with the extracted pair, and the model and lane tables below come from that run. The ring's table is scaled by a run of the ring with the lane's loads, timed over 32 periods after 50 ns with the decision code held, and coarse points within 10 mV of the fine points are left out; the snapshot above predates that change, which moved vctrl at 625 MHz to 0.7018 / 0.7357 / 0.7832 V. A table 5 mV off had started the fast corner's lane 0.138 % fast, and its proportional path then held the sampling point about 0.1 UI early (design note on the model's margin against the lane). The latch offset in the table is zero because the circuits carry no mismatch. The model now adds la_offset, three sigma of the amplifier's residual offset over mismatch (see Offset loop), at the amplifier's input. Kvco at the slow corner (109 MHz/V) lies below the 130 to 190 MHz/V for which the loop was sized, and the loop delay (3 to 4.6 ns) is longer than the 1.5 ns of the plan's budget. The jitter-transfer rows are still met at every corner. The model attaches the preset path at vctrl, while the transistor filter presets C1 directly, so the model's preset settles more slowly than the transistors'.

The bench `model` runs the block measurements and then the model at each corner. Jitter transfer comes from sinusoidal phase modulation of the source at 17 frequencies from 0.1 to 30 MHz, from the trained state. Jitter tolerance at 10 MHz is a statistical estimate: each trial runs 40 periods of the sinusoidal jitter from the trained state, the error rate is estimated from the sampling instants' distance to the data crossings with 0.01 UI rms of random jitter (Gaussian tails), and the printed figure is the largest amplitude whose estimate stays at or below 1e-12. It is an estimate from the model, not a count of errors, and the devices are noiseless.

Ring phase noise and jitter generation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's transient devices are noiseless, so the ring's phase noise is measured in two steps by `make ring-noise` (benches/ring_noise.py, outside CI) and written to model/vco_noise.txt, which the block measurements read into the parameter key `vco_noise` at their corner. A corner missing from the file stops the block measurements.

First, the model is trained on the corner's committed parameter set, which gives the band and the settled vctrl. The ring is then held there with its control path and Q converter as in the lane, its operating point with every stage at p = n is found, and stage 1 is driven at that point from the bench while the rest of the ring loads it. A `.noise` run and an `ac` run of its output give the output noise current (output noise voltage over output impedance), and the density at the ring's frequency is taken. It is flat within 10 % from 625 MHz to 6.25 GHz at every corner, while flicker noise raises it at 62.5 MHz by 10 % (tt) to 75 % (ff). That flicker noise is left out. Second, the running ring gets a held random current source of that density on each of its eight nodes (trrandom, a new value every 40 ps, seeded by signoff's seed), with vctrl held through 100 kohm, and 2,000 periods are timed after 100 ns of settling. The variance of the sum of n periods grows linearly with n for a random walk, and a line through the origin over n = 1 to 100 gives the diffusion constant in seconds (s^2 of jitter a second).

.. list-table:: Ring phase noise from `make ring-noise` (schematic ring, white device noise, 2,000 periods)
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Stage output noise at 625 MHz
     - vco_noise (diffusion constant)
     - Period jitter, fit r2
     - CPU
   * - tt_27C_1v80
     - 3, 0.7594
     - 2.81 pA/sqrt(Hz)
     - 4.22e-16 s
     - 821 fs, 0.935
     - 23.0 min
   * - ss_95C_1v71
     - 5, 0.8960
     - 3.03 pA/sqrt(Hz)
     - 3.98e-16 s
     - 798 fs, 0.988
     - 22.1 min
   * - ff_n40C_1v89
     - 1, 0.9372
     - 3.31 pA/sqrt(Hz)
     - 7.35e-16 s
     - 1084 fs, 0.967
     - 23.1 min

The fit's floor is the interpolation of the crossings between time points. Runs whose sources had stopped drawing (design note on the held noise source) read 28 fs at tt and 14 fs at ss through the same fit, so the floor adds about 0.1 % to the constant. Each corner's constant comes from one seed and 2,000 periods, so it carries a statistical spread estimated at about 20 % (the variance of a 100-period sum taken from 2,000 periods).

Only white device noise is modelled. The density at the balanced point is applied for the whole period, which overstates the noise of a stage away from its switching point. Flicker noise, supply noise and the noise of the bias are not included.

The model adds the ring's phase noise as a seeded random walk of its phase, a Gaussian step of f sqrt(vco_noise x UI) cycles each UI. The walk is off in the training, the margin window, the supply steps, the jitter transfer and the jitter tolerance, which hold the specification's source jitter alone, so those figures are unchanged. jitter_generation_mui is the recovered clock's time error, one edge a ring period, integrated from 10 kHz to 20 MHz over 800 us (a Hann-windowed periodogram) after 20 us of settling, locked on PRBS7 with no input jitter. The same run with the walk off gives jitter_generation_quiet_mui, the loop's pattern ripple in that band. With the test parameter set and a walk of 4e-15 s, the model's figure agrees within 1 % with the linear loop's ``|1 - H|^2`` integral of the walk's 1/f^2 density (tests/test_model_noise.py).

.. list-table:: Jitter generation, 10 kHz to 20 MHz (Model, block measurements on schematics, model bench runs outside CI)
   :header-rows: 1

   * - Corner
     - jitter_generation_mui
     - walk off
     - jtf_bw_mhz, jtf_peak_db
     - jtol_uipp
     - model bench CPU
   * - tt_27C_1v80
     - 4.92
     - 0.68
     - 2.79, 0.292
     - 0.554
     - 13.0 min
   * - ss_95C_1v71
     - 5.29
     - 0.40
     - 2.19, 0.283
     - 0.526
     - 14.7 min
   * - ff_n40C_1v89
     - 6.33
     - 0.88
     - 2.81, 0.349
     - 0.613
     - 17.3 min

.. image:: img/jtf.png

.. image:: img/jtol.png

The plots come from the model bench's curve files (jtf_curve.csv and jtol_curve.csv in each run folder) by `make jitter-plots`. The tolerance curve is the worst of four start phases at each frequency, each trial over 40 periods of the sinusoid at 10 MHz and above and over 4 periods or 4 us below, with the search capped at 10 UIpp. The 10 MHz point is the row's own search. Below 0.5 MHz the tolerance curves flatten near 3 UIpp instead of rising as the loop's gain does, which was not traced. At tt the jitter-transfer and tolerance figures equal those of a build of the model before the ring's noise was added, on the same parameter set, because the walk is off in them. The tolerance curve and the two generation runs raise the model's own CPU time at tt from 4.7 to 33 seconds, against about 12 CPU minutes of block measurements in the same bench.

Lane results
------------

On this release, with the offset loop, the signal detect and the 63-wire lines, the lane bench of the clean-clone CI run of 357a7ef (extracted decision pair, every other block a schematic, started from the model's band and code, with the filter where the lane's ring runs at 625 MHz, 240 bits of pull-in) gave the figures below. The start moved vctrl by +1.01 / +3.18 / -0.61 mV from the model's (the lane's ring ran 0.024 % slow, 0.052 % slow and 0.016 % fast there with the data pump off), and ss went from 1.53 steps off the eye's centre in CI c5d051d to 0.11 (design note on the trained centre).

.. list-table:: Lane, CI 357a7ef (decision pair extracted, other blocks schematic)
   :header-rows: 1

   * - Corner
     - Band, code
     - Errors in bits compared
     - Early / late margin (UI)
     - Model's margin (UI), agreement
     - trained_centre (steps)
     - Latency (UI)
     - Power (mW), energy (pJ/bit)
     - CPU (min)
   * - tt_27C_1v80
     - 3, 31
     - 0 in 264
     - 0.436 / 0.464
     - 0.459, 5.2 %
     - 0.52
     - 28.40
     - 31.5, 25.21
     - 43.5
   * - ss_95C_1v71
     - 5, 32
     - 0 in 264
     - 0.443 / 0.449
     - 0.463, 4.5 %
     - 0.11
     - 28.70
     - 25.3, 20.25
     - 41.6
   * - ff_n40C_1v89
     - 1, 31
     - 0 in 264
     - 0.476 / 0.418
     - 0.470, 12.5 %
     - 1.25 (pending)
     - 28.23
     - 40.0, 32.02
     - 49.8

The CPU time holds the block measurements that each lane ran at its corner. The table below is from the release before.

The transistor lane on the eight-band ring with its temperature compensation, from the clean-clone CI run of fce0434 (extracted decision pair, every other block a schematic, started from the model's band, vctrl and code, 240 bits of pull-in, 264 bits compared):

.. list-table:: Lane on the compensated eight-band ring (CI fce0434, decision pair extracted, other blocks schematic)
   :header-rows: 1

   * - Corner
     - Band, vctrl (V), code
     - Start frequency error
     - Errors in bits
     - Early / late (UI)
     - Sampling margin, lane / model (UI)
     - Drift (UI)
     - Latency (UI)
     - Energy (pJ/bit)
     - CPU (min)
   * - tt_27C_1v80
     - 3, 0.7594, 16
     - 0.000 %
     - 0 in 264
     - 0.475 / 0.439
     - 0.439 / 0.446 (1.6 %)
     - -0.0089
     - 28.41
     - 23.27
     - 35.8
   * - ss_95C_1v71
     - 5, 0.8960, 17
     - -0.079 %
     - 0 in 264
     - 0.541 / 0.370
     - 0.370 / 0.429 (16.1 %)
     - -0.0294
     - 28.77
     - 18.69
     - 34.4
   * - ff_n40C_1v89
     - 1, 0.9372, 15
     - +0.072 %
     - 0 in 264
     - 0.428 / 0.471
     - 0.428 / 0.468 (9.2 %)
     - -0.0042
     - 28.17
     - 29.57
     - 40.7

The CPU column is the lane bench's own time. The block measurements at each corner ran once, shared with the model bench, so part of them is counted under the model. At ss the lane was still pulling in at the end of the 240 settling bits (drift -0.029 UI against the 0.02 UI that counts as settled), so its late margin reads low against the model's, and margin_agreement (16.1 %) is the closest of the three to its 20 % limit. The tables below are from the CI run of 18cec37, the release before, on the first lane's ring with four bands and the two-reference pump.

The whole transistor lane carries PRBS7 at 1.25 GBd from the far end (400 mVppd into 100 ohm, 150 ps edges) through the 4 dB channel at every corner. The figures come from the lane and model benches in the clean-clone CI run of commit 18cec37 (2026-12-20), the lane with the extracted decision pair and every other block a schematic, and the start from the model. At each corner the bench measures the blocks, runs the C training on the model, and starts the transistor lane with C1 at the model's vctrl, the model's band and the model's code. The data is launched 2 ns after the start at every corner, the loop pulls in for 300 bits, and the next 264 bits are compared. A run of 264 bits proves no low error rate, and the simulated devices are noiseless.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V), code from the model
     - Start frequency error
     - Errors in bits
     - Early / late (UI)
     - Sampling margin, lane / model (UI)
     - Drift (UI)
     - Latency (UI)
     - Power (mW)
     - Energy (pJ/bit)
     - CPU (min)
   * - tt_27C_1v80
     - 1, 0.7016, 16
     - -0.039 %
     - 0 in 264
     - 0.497 / 0.446
     - 0.446 / 0.452
     - +0.0025
     - 28.4
     - 29.03
     - 23.22
     - 31.2
   * - ss_95C_1v71
     - 2, 0.7353, 17
     - -0.048 %
     - 0 in 264
     - 0.524 / 0.411
     - 0.411 / 0.421
     - -0.0012
     - 28.7
     - 23.29
     - 18.63
     - 29.7
   * - ff_n40C_1v89
     - 0, 0.7832, 15
     - -0.011 %
     - 0 in 264
     - 0.448 / 0.491
     - 0.448 / 0.459
     - +0.0166
     - 28.2
     - 36.84
     - 29.48
     - 35.8

The power covers the whole lane from vdd, with the reference loop running and its pump disabled, and not the logic. The latency is the lane's time from a byte's earliest bit at the pads to the byte_clk edge that captures the byte, for the worst byte, plus 1.5 byte clocks of the logic to the word register. The drift is the move of the sampling point between the first and the last 64 compared bits. The lane's decoded bytes replay through the RTL gearbox and checker with no error at every corner.

The model at each corner, with the training's result (model bench, the same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, code, vctrl (V)
     - jtf bandwidth (MHz)
     - jtf peaking (dB)
     - jtol (UIpp)
     - Lock (us)
     - Sampling margin (UI)
     - Block measurements (CPU min)
   * - tt_27C_1v80
     - 1, 16, 0.7016
     - 2.82
     - 0.29
     - 0.621
     - 113.7
     - 0.452
     - 9.4
   * - ss_95C_1v71
     - 2, 17, 0.7353
     - 2.60
     - 0.26
     - 0.498
     - 105.0
     - 0.421
     - 9.0
   * - ff_n40C_1v89
     - 0, 15, 0.7832
     - 2.86
     - 0.36
     - 0.609
     - 110.0
     - 0.459
     - 10.5

On that release the error-free window ran into the end of the 31-wire line. The 63-wire line holds both edges of the eye at every corner (windows 17 to 49, 19 to 49 and 14 to 50 in the logic bench on the measured sets), and the training centres the code in delay. In CI 357a7ef the lane bench with the training on the model put the trained code 0.52 / 0.11 / 1.25 steps from the lane's eye centre at tt / ss / ff (see Lane results), so trained_centre is met at tt and ss and stands in the pending list at ff. Before the training ran in the lane bench, one lane run at tt_27C_1v80 with band 3, vctrl 0.7595 V and code 31 set by hand carried 264 bits without error after 240 settling bits, with early and late margins of 0.451 UI each and centre_error_steps 0.00 (schematic, dec_pair extracted, 25.8 CPU minutes, outside CI).

.. image:: img/training_tt.png

The training trace shows the band search under preset, the reference lock, the code sweep with the errors at each code, and the centring (model bench at tt_27C_1v80, the same run).

.. image:: img/eye_tt.png

.. image:: img/eye_ss.png

.. image:: img/eye_ff.png

Each eye is taken at FF1's input (the la's output) and folded on the crossings of the decision latches' own clock, over the compared bits (lane bench with the extracted decision pair, the same run).

Clock phase margin
------------------

The margin bench (benches/margin.py) measures the clock phase margin of the amplifier and the extracted decision pair. The far-end source sends PRBS7 (400 mVppd from 50 ohm a side, 150 ps edges) through the channel and the termination into the three-stage amplifier, which drives the decision pair and the detector's data converter through the lane's wire loads. The bench clock reaches the decision pair through its real previous stage, the decision delay line (code 32 of the 63-wire line), driven by a copy of the ring's I buffer, so its swing, common mode and edges are those of the lane. The bench sweeps the clock's phase against the data. At each phase it compares two PRBS7 periods (254 bits) on both half-rate outputs, after their converters, with the bit lag searched. The first run, at phase 0, also gives the latch input's crossings against the sampling instants of the pair's own clock. Folded on the UI, the earliest and latest crossings predict the ends of the errored band, and the bench measures 5 ps either side of each end, so that one bisection round closes each edge to 5 ps. Where these phases do not bracket an edge, further phases are measured until they do, and any bracket of up to 40 ps is bisected to 5 ps. The prediction only chooses the phases, and the window is set by the bit compares alone. cpm_ui is the width of that window in UI.

.. list-table:: Clock phase margin, la (schematic) and dec_pair (extracted layout)
   :header-rows: 1

   * - Corner, line
     - cpm_ui
     - Early / late edge (ps after the data bit boundary)
     - Runs
     - CPU (min)
     - Run
   * - tt_27C_1v80, 63-wire line at code 32, with the offset loop
     - 0.9375
     - 400 / 1150
     - 27
     - 64.7
     - signoff sim, outside CI
   * - ss_95C_1v71, 63-wire line at code 32, with the offset loop
     - 0.9312
     - 220 / 965
     - 8
     - 19.7
     - signoff sim, branch run outside CI, with the predicted band
   * - ss_95C_1v71, 31-wire line at code 16, with the offset loop
     - 0.9313
     - 110 / 855
     - not recorded
     - not recorded
     - signoff sim, outside CI
   * - ss_95C_1v71, 31-wire line at code 16, no offset loop
     - 0.9313
     - 100 / 845
     - 19
     - 24.3
     - CI run of 18cec37 (row clock_phase_margin)
   * - ff_n40C_1v89, 31-wire line at code 16, no offset loop
     - 0.9375
     - 325 / 1075
     - 16
     - 26.2
     - signoff sim, outside CI

The 63-wire line at code 32 moves the window 612 ps earlier, modulo a UI, against the 31-wire line at code 16, which is the difference of the two lines' delays at those codes. Its 285 transistors, nearly twice the 31-wire line's, raised the search at tt from 19.8 to 64.7 CPU minutes, with other simulations running on the machine. The fast corner has not been run on the 63-wire line. At the slow corner the uniform scan took 27 runs and 66.8 CPU minutes for the same window on a loaded machine, against 8 runs and 19.7 CPU minutes with the predicted band.

The row clock_phase_margin (at least 0.45 UI) is held at the slow corner in CI. The errors fall in a band about 50 ps wide at every corner, about the spread of the data crossings at the latch input, so the latch's aperture adds little. The simulated devices are noiseless and carry no mismatch, so the window is wider than the 0.6 UI that the plan designs for against noise, mismatch and jitter. The jitter budget below spends it.

.. image:: img/margin_scan.png

Sensitivity
-----------

The sense bench (benches/sense.py) uses the margin bench's circuit: the far-end source through the channel and the termination into the three-stage amplifier with its offset loop, the extracted decision pair with its converters and the lane's wire loads, the real bias block, and the bench clock through the decision delay line. The bench clock is held at 775 ps, the centre of the error-free window that the margin bench found at 400 mVppd and tt on the 63-wire line at code 32 (400 to 1150 ps), because the lane trains its code at its operating swing and the rows allow no trim. Each sample settles for 20 bits and then compares 254 bits, two PRBS7 periods, so that each decision phase sees every pattern position. The kit's mismatch (its tt_mm section) is drawn with a fixed seed for every sample, on every transistor of the deck, the extracted pair's included.

eye_mv is the vertical opening at FF1's input (the amplifier's output), read at every crossing of the latches' own clock over the compared bits: the lowest reading of a sent one less the highest reading of a sent zero, the worse of the two clock edges. offset_mv is the centre of that eye, and zero_margin_mv its distance from 0 V.

Two rows hold the sensitivity at tt_27C_1v80. The row sensitivity launches 60 mVppd (120 mVppd open circuit from 50 ohm a side) in 8 mismatch samples, and the row sensitivity_floor launches 20 mVppd in 16 samples (bench sense_floor). Both ask for no error.

.. list-table:: Sense bench at tt_27C_1v80, 254 bits a sample (amplifier with its offset loop, schematic, decision pair extracted, kit mismatch, branch runs outside CI)
   :header-rows: 1

   * - Launched
     - Samples
     - Errors
     - eye_mv
     - offset_mv
     - CPU a sample (min)
   * - 60 mVppd (sensitivity)
     - 8
     - 0 in each
     - 561 to 634
     - -4.8 to +7.7
     - 2.0 to 2.2
   * - 20 mVppd (sensitivity_floor)
     - 16
     - 0 in each
     - 240 to 284
     - -12.4 to +34.6
     - 2.0 to 2.4

At 20 mVppd every eye stayed at least 86 mV clear of 0 V. Without the offset loop the eye's centre at 60 mVppd ranged from -90 to +18 mV over the same kind of samples, and the lowest launched swing at which none of eight samples erred was 35.9 mVppd (`make sense-scan`, outside CI), because the input pair's mismatch moved the whole eye at the latch input. The residual at the latch input is now 15.9 mV sigma (see Offset loop). The swing scan has not been rerun with the loop, and 16 samples say nothing about the tail of the offset's distribution.

Jitter budget
-------------

The jitter budget (python/hilock/jitter_budget.py, `make jitter-budget`) spends the clock phase margin at a bit error ratio of 1e-12, where Q is 7.03 and a Gaussian's peak-to-peak is 2 Q sigma. It reads its inputs from the run folders of the model, margin and lane benches, names each log it read, and fails on a missing or garbled figure. CI runs it at the slow corner on the sign-off run's own folders, and it exits non-zero if the budget does not close.

.. list-table:: Lines of the jitter budget at 1e-12, UIpp
   :header-rows: 1

   * - Line
     - How it is found
   * - Random jitter
     - 2 Q times the root sum square of 0.01 UI rms at the input and the model bench's jitter_generation_mui, the recovered clock's own jitter with the ring's device noise (see Ring phase noise and jitter generation)
   * - Sinusoidal jitter, 0.2 UIpp at 10 MHz
     - times the loop's error transfer at 10 MHz, from the model's loop parameters at the corner
   * - Code off centre
     - twice the larger of the model's and the lane's offset of the sampling point from the eye's centre
   * - Detector ripple
     - the larger of the model's sampling instants' peak-to-peak at lock and the lane's drift
   * - Total
     - the sum of the four lines
   * - Clock phase margin
     - margin bench, extracted decision pair
   * - Slack
     - the clock phase margin less the total
   * - Sinusoidal jitter that the margin takes at 10 MHz
     - the slack spent on sinusoidal jitter through the error transfer, plus the 0.2 UIpp

.. list-table:: Jitter budget at ss_95C_1v71 on the frozen slow-corner runs of the budget's tests
   :header-rows: 1

   * - Figure
     - Value
   * - jitter_generation_mui (model bench, branch run outside CI)
     - 5.29 mUI rms
   * - Random jitter
     - 0.159 UIpp
   * - Code off centre
     - 0.094 UIpp (37.7 ps)
   * - Detector ripple
     - 0.020 UIpp
   * - Total
     - 0.490 UI
   * - Clock phase margin
     - 0.931 UI
   * - Slack
     - +0.441 UI
   * - Sinusoidal jitter tolerated at 10 MHz
     - 0.607 UIpp

The frozen runs are the budget's test inputs at the slow corner (tests/cases/jitter), whose model log carries the 5.29 mUI of the branch run. CI runs the budget on the sign-off run's own folders, and its figures replace these after the next CI run. The loop is linear, and its error transfer comes from the model's R, C1, C2, pump current, detector gain, loop delay and the Kvco at the settled vctrl. On the parameter set of CI fce0434 it gave 2.14 MHz of bandwidth and 0.27 dB of peaking at the slow corner, against the model's measured 2.19 MHz and 0.28 dB. The clock phase margin already holds intersymbol interference, latch offset and aperture.

The budget and the model's jtol_uipp are found differently. The budget spends the transistor clock phase margin, which already holds the latch's aperture, while the model takes its own eye and then subtracts the whole aperture again. The budget also charges the loop's own random jitter, which the model's tolerance trials leave out.

The code line depends on the trained code. On the 31-wire line the slow corner's window ran into the end of the line, and the code line was the largest of the four. The 63-wire line holds both edges of the eye at every corner and the training centres the code in delay, so the code line is expected near one step (row trained_centre). In CI 357a7ef the budget at ss_95C_1v71 took the lane's offset (-2.4 ps, against the model's +2.2 ps), 0.006 UIpp for the code line, and closed with 0.394 UI against the 0.931 UI clock phase margin, a slack of 0.538 UI and 0.699 UIpp of sinusoidal jitter tolerated at 10 MHz.


CPU time
--------

The clean-clone CI run of 357a7ef took 72.5 minutes of wall time on 8 cores and 443.8 CPU minutes, the sum of the CPU time that every bench run printed (`make cpu-table`, which CI runs at its end; one run, the signal detect's sample 9, printed none). The main sign-off's rows took 49 minutes (spec, 2932 s) and its six planted faults 21 minutes (1257 s), while the crossed and drawn sign-offs ran beside it on one core each. The run before it (CI c5d051d) took 103 minutes and 474 CPU minutes, and the first CI run of the 63-wire lane (df38bb7) ran past the 120 minutes that CI allows.

.. list-table:: Own CPU time of each bench run (min), CI 357a7ef
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (min)
   * - lane (with the block measurements it ran, and the ring's start run ahead of the lane)
     - tt / ss / ff
     - 43.5 / 41.6 / 49.8
   * - model (the block measurements it did not take from the lane, and the model)
     - tt / ss / ff
     - 0.62 / 0.66 / 0.67
   * - margin (8 phases)
     - ss
     - 19.2
   * - flow (two threads)
     - one run
     - 28.7
   * - sense
     - tt, 8 samples
     - 21.5 in all
   * - sense_floor
     - tt, 16 samples
     - 45.0 in all
   * - sigdet
     - tt / ss / ff, and 16 samples at tt
     - 1.75 / 1.61 / 4.04, and 28.3 over the 15 samples that printed a time
   * - droop
     - tt / ss / ff
     - 3.56 / 3.51 / 4.61
   * - delay
     - ss / ff
     - 5.39 / 5.95
   * - vco
     - tt / ss / ff
     - 2.40 / 2.32 / 4.45
   * - cp
     - tt, 30 samples
     - 2.45 in all
   * - logic
     - one run
     - 1.35
   * - fault: filter resistor at half (model bench)
     - tt / ss / ff
     - 16.7 / 16.8 / 19.1
   * - fault: offset loop capacitor small (droop bench)
     - tt / ss / ff
     - 3.12 / 3.55 / 4.70
   * - fault: start-up stack on vdd (vco bench)
     - tt / ss / ff
     - 2.34 / 2.37 / 4.01
   * - fault: delay line plate on the code (delay bench)
     - ff
     - 4.73
   * - faults: checker zero run, watch offset scaled (logic bench)
     - one run each
     - 1.06 / 1.16
   * - crossed corners: vco, dec, conv
     - seven runs
     - 24.2 in all
   * - drawn decision pair: dec
     - tt / ss / ff
     - 5.34 / 6.08 / 5.66

The margin bench predicts the errored band from its first phase and brackets both edges there (8 phases against 27), the signal detect bench sweeps only the swings that can hold a threshold (21 steps of 14 bits against 37 of 16), the flow pads its cells and reuses the global router's access points (design notes on the margin bench's cost, the sigdet bench's cost, the flow's run time and CI time). The block measurements run up to four decks at once where the machine has the cores (half of them, at most four), which took the planted filter fault from 36 to 21 minutes between the two runs. The lane's ring is now timed ahead of the lane's own run instead of beside it, because the lane starts its filter from that timing; that adds about 3 minutes of wall time to each lane.

The aim of 50 minutes and 300 CPU minutes is not met. The lanes set the floor of the rows (each needs its block measurements, a 64 ns start run and a 424 ns transient, about 42 to 50 CPU minutes under CI's load), and the sense_floor bench's 16 samples take 45 CPU minutes.

Crossed corners
---------------

Beyond the three locked corners, each block's shortest bench was run once, outside CI, at four crossings that the specification's ranges allow: slow and cold (ss, -40 C, 1.71 V, high R and C), fast and hot at low supply (ff, 95 C, 1.71 V, low R and C), and the passives against the transistors (ss, 95 C, 1.71 V with low R and C, and ff, -40 C, 1.89 V with high R and C). The configuration is benches/crossed.toml with the project's own rows, and `make crossed` runs it. Each figure is from one `signoff sim benches/crossed.toml BENCH --corner CORNER` run, and the table names its circuits.

Two blocks stopped working there and were mended. The converter starved at the slow cold corner (782 ps of delay and 65 ps of skew), because its standard PMOS mirror loads and the NMOS tail nearly filled 1.71 V at -40 C. Its mirror loads are now low-Vt PMOS, and it gives 313 ps and 4.7 ps there. The decision latches held nothing when hot with low poly resistance (no error-free clock phase at ff_95C_1v71 and ss_95C_1v71_rclow), because the 6 um hold pairs had a loop gain below one. The hold pairs are now 14 um, and on the extracted pair both corners give a 0.98 UI window at 0.8 Vppd and 775 ps at 0.1 Vppd (12.5 ps resolution, CI run of 18cec37). Both cases are held in CI as rows of signoff/hilock_crossed.toml at their own corners. One block still misses a row: at ff_95C_1v71 the ring's band 0 starts at 608.8 MHz at 0.35 V, so the band that holds 625 MHz covers only 2.6 % below it, against 5 %. It is listed as open.

.. list-table:: Crossed corners (one run each; the source is given in each row)
   :header-rows: 1

   * - Bench
     - ss_n40C_1v71
     - ff_95C_1v71
     - ss_95C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - term (ohm), before the last merges
     - 111.1
     - 88.6
     - 88.2
     - 111.5
   * - la (dB, GHz, mVppd), loaded by the extracted decision pair
     - 34.4, 1.00, 775
     - 22.8, 1.63, 754
     - 24.4, 1.46, 758
     - 32.2, 1.19, 768
   * - dec (errors, window at 0.8 Vppd)
     - 0, 0.98 UI (schematic pair)
     - 0, 0.98 UI (extracted pair)
     - 0, 0.98 UI (extracted pair)
     - 0, 0.97 UI (schematic pair)
   * - delay (largest step, monotonic range, ps), 63-wire line, loaded by the extracted decision pair
     - 28.3, 1354
     - 24.8, 1198
     - 25.3, 1186
     - 27.9, 1363
   * - vco (cover_pct), the compensated eight-band ring, CI fce0434
     - 5.99
     - 10.53
     - 7.19
     - 12.52
   * - cml2cmos (delay ps, duty %, skew ps), final circuits
     - 313, 50.3, 4.7
     - 192, 50.3, 4.4
     - 273, 49.8, 3.9
     - 152, 50.8, 12.5
   * - pd (zero after the bit centre, ps), final circuits
     - 84.5
     - 20.8
     - 48.8
     - 35.4
   * - cp (up, down at 0.35 V, uA), before the last merges
     - 9.89, 4.88
     - 9.97, 4.90
     - 9.95, 4.88
     - 9.95, 4.89
   * - lpf (preset from an empty C1, us), final circuits
     - 5.25
     - 2.98
     - 3.53
     - 3.56
   * - deser (errors in 19 bytes), before the last merges
     - 0
     - 0
     - 0
     - 0
   * - bias (unit tail, uA), final circuits
     - 45.9
     - 56.0
     - 56.9
     - 44.5
   * - pfd (small-phase gain ratio), final circuits
     - 0.979
     - 0.982
     - 0.998
     - 0.968
   * - cp_ref (worst mismatch), final circuits
     - 1.62 %
     - 2.37 %
     - 2.20 %
     - 2.12 %
   * - div4 (divides by 4 from band 0 at 0 V to band 3 at vdd), final circuits
     - yes
     - yes
     - yes
     - yes

The la row was rerun with the extracted decision pair as its load and the delay row on the 63-wire line with the same load, and the vco, pd and div4 rows on the final circuits, one `signoff sim benches/crossed.toml BENCH --corner CORNER` run each outside CI. The dec row at the two hot corners comes from the extracted pair in the CI run of signoff/hilock_crossed.toml (the CI run of 18cec37). The dec row at the two other corners, and the term, cp and deser rows, come from the schematics before the last merges and were not rerun. With the offset loop the la bench at the four crossed corners gives 22.8 to 34.4 dB, 0.960 to 1.557 GHz and a closed-loop corner of 45 to 83 kHz (branch runs, schematic). The ring's band 0 at ff_95C_1v71 is the one crossed case still open. The vco cover at ss_n40C_1v71 is 5.9 % on the final circuits, against 9.2 % before the last merges, and still above the 5 % of vco_band.

Channel
-------

The channel is the project's own RLGC model, two uncoupled 50 ohm legs, each an eight-section distortionless ladder with skin and dielectric loss and a lossless 750 ps transmission line behind it. It loses 4.00 dB at 625 MHz (4.01 dB with the 200 fF of pad and ESD capacitance per leg at each end), with 832 ps of group delay. Its pulse response in ngspice agrees with the inverse FFT of its S21 to 0.05 % of the peak. The figures come from the channel's tests (tests/test_channel.py). No compliance with a standard is claimed.

.. image:: img/channel_loss.png

Open items
----------

The pending list (signoff/pending), which CI prints before it signs off, holds the rows and the part of a real die that this release does not meet:

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Why
   * - ring_supply_sensitivity (locked and crossed corners)
     - 0.49 of Kvco at ff_n40C_1v89, 1.06 at tt and 3.43 at ss, against 0.08 (vco bench, schematic, CI 357a7ef), and 5.32 / 0.79 / 3.23 / 0.64 at the crossed corners (CI fce0434)
     - The ring runs on vdd. Three attempts missed: a regulated ring (0.15 / 0.64 / 0.04 of Kvco, but Kvco out of the loop's range), wider stage switches on vdd, and the stages on a rail near 1.5 V (design notes on the regulated rail, on the regulator not adopted and on the ring's supply attempts). The row needs a ring made for a 1.2 to 1.3 V rail.
   * - supply_step_ui
     - 10.4 UI at ff; the model's loop slips cycles at tt and ss (model bench, CI 357a7ef)
     - It follows from the ring's supply move. No loop gain that the jitter-transfer rows allow holds the step (design note on the model's supply step).
   * - vco_regulator
     - not built
     - As above.
   * - trained_centre
     - 0.52 / 0.11 / 1.25 steps at tt / ss / ff, against at most 1 (lane bench with the training on the model, CI 357a7ef); 1.09 at ff with 1000 settling bits (lane bench outside CI)
     - Missed at ff after three attempts. The third started the lane's filter where its ring runs at 625 MHz, which took ss from 1.53 to 0.11 steps: the 29 ps at ss was the loop's slow tail from a ring 0.055 % off at the start. At ff the lane's sampling point sits about 22 ps from the model's, and whether that is the start's tail or a placement error of the model at ff is not yet told apart (design note on the trained centre).
   * - signal_detect_assert_mismatch
     - 6 to 10 mVppd in 15 of the 16 samples at tt, and below the sweep's last step of 4 mVppd in sample 9, against at least 4 (sigdet bench, kit mismatch, CI 357a7ef; on the cell before the third attempt, CI c5d051d: 4 to 11 mVppd in 12 samples, below 4 in samples 9, 11, 12 and 16)
     - Missed after three attempts. Sample 9's rectifier and string read about 4.8 mV high and its comparator trips about 4 mV early, against a rectifier slope of 1.2 to 3.5 mV a mVppd (design note on the signal detect's mismatch).
   * - signal_detect_release_mismatch
     - 15 to 19 mVppd in the same 15 samples, against at most 20, and no figure from sample 9
     - As above.
   * - signal_detect_hysteresis_mismatch
     - 5 to 8 mVppd in the same 15 samples, against at least 1, and no figure from sample 9
     - As above.

Every other row of the specification and of the project's own configurations held in CI 357a7ef (see the README's results).

Known limits of what was simulated: the lane compares 264 bits a corner and the sense bench 254 bits a sample, the transient devices are noiseless (the ring's white device noise enters only the model's jitter generation, through the ring noise runs), and mismatch is drawn only in the la, sense, sense_floor, sigdet and pump benches (not in the ring's threshold current). The margin bench has run on the 63-wire line only at tt and ss. The decision pair's internal clock has a duty-cycle error of about 32 ps at tt in the lane, so its two half-rate phases sample about 34 ps apart and the lane's eye is about that much narrower than the model's (design note on the trained centre); it is not corrected. The delay line's swing at code 63 falls to 164 mVppd at ss_95C_1v71_rclow, which is not fixed. The vco bench took 4.45 CPU minutes at ff_n40C_1v89 in CI 357a7ef (5.13 in CI c5d051d), against its aim of 5. The lock-point Kvco at the slow corners (97 to 102 MHz/V) lies below the loop's design range of 105 to 190 MHz/V, though the jitter rows are met there.
