hilock datasheet
================

hilock is a 1.25 GBd NRZ clock-and-data-recovery receiver lane for the retimer die of an optical module, built on the SKY130 kit at 1.8 V. It terminates the line in 100 ohm, amplifies the data in a three-stage CML limiting amplifier, and decides it at half rate in two phases of cascaded CML flip-flops. A four-stage ring oscillator at 625 MHz is held on the data by a half-rate Hogge detector, a charge pump and a passive loop filter. A switched-load delay line sets the decision clock's phase against the detector's clock, and the trained code centres it in the eye. A 1:8 static CMOS deserialiser delivers bytes at 156.25 MHz, which the logic pairs into 16-bit words at 78.125 MHz.

Every figure on this sheet names its source: the schematic (transistors with estimated wire loads), the model, or an extracted layout. No block is drawn and the model is not built yet, so every figure today comes from the schematic. A figure marked *lane* comes from the lane bench, and *block* from the block's own bench. The run that made each figure is named in the results table.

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
   * - band1, band0
     - in
     - ring band, CMOS (0 lowest)
   * - th0 to th30
     - in
     - decision-clock delay code, thermometer (code k sets th0 to th(k-1))
   * - preset
     - in
     - holds vctrl at vmid while high
   * - data_en
     - in
     - enables the data pump
   * - byte0 to byte7
     - out
     - deserialised byte, byte0 the earliest bit; changes after byte_clk rises and is stable around its falling edge
   * - byte_clk
     - out
     - decision clock divided by 4 (156.25 MHz), free-running
   * - vdd, vss
     - supply
     -

The reference loop (ref_clk, ref_en, the PFD, the divide-by-4 and its pump) is not built yet.

Blocks
------

The block figures come from each block's own bench, run with `signoff sim signoff/hilock.toml BENCH --corner tt_27C_1v80` on the schematics as committed. CI does not run these benches, because no row of the specification uses them, except the delay and vco benches, whose rows it runs at their corners (see the README's results).

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Figures at tt (block bench, schematic)
   * - bias
     - NMOS-input OTA and low-Vt PMOS pass device force vbg across 24 kohm of res_high_po, with a start-up path. Mirrors give vbn, the pump currents, vcm (10 uA into 130 kohm) and vmid.
     - unit tail 49.8 uA at Vds 0.6 V, ibup 10.0 uA, ibdn 5.0 uA, vcm 1.296 V, vmid 0.900 V, 178 uA own current, starts from 0 V
   * - rx_term
     - 2 x 50 ohm of res_high_po (heads included) to vcm, 3.7 pF MIM on the tap
     - 100.1 ohm differential at 625 MHz
   * - la
     - three stages of la_stage in parallel groups of 2, 2 and 3, low-Vt NMOS pairs, res_high_po loads, weak cross-coupled pairs
     - 28.7 dB, 1.32 GHz, 773 mVppd limited swing, 3.55 mA
   * - dec_pair
     - clock buffer 0.3 V below the data's common mode, and for each phase FF1 into FF2, eight CML latches
     - 0 errors over 254 bits at the window centre, error-free clock window 787.5 ps (0.98 UI) with clean 0.8 Vppd data from 400 ohm and 761.7 ps at 0.1 Vppd, 4.17 mA. The window holds no channel or amplifier ISI, so it is not the clock phase margin.
   * - dly_line
     - input buffer, six loaded CML stages and an output buffer, 31 NMOS capacitors switched from the far plate by th0 to th30
     - steps 18.5 to 25.1 ps, range 706 ps, 377 ps at code 0, 1.64 mA
   * - vco
     - four current-starved pseudo-differential stages with half-strength starved latches, I from stage 0 and Q from stage 2, a native follower from vctrl into res_high_po and a low-Vt diode, one fixed 50 uA unit so that the ring runs at 0 V, band legs switched by band0 and band1, CML output buffers
     - 625 MHz in band 1 at vctrl 0.866 V, Kvco 164.5 MHz/V there, band 1 spans 545 to 703 MHz over 0.35 to 1.35 V (cover_pct 12.5), every band runs from 0 V to vdd, I and Q 90.2 degrees apart, 1.12 mA
   * - cml2cmos
     - self-biased NMOS-pair mirror amplifiers with matched true and complement outputs
     - 252 ps, duty 50.2 %, skew 2.4 ps, 271 uA
   * - pd
     - half-rate Hogge detector: four transmission-gate latches and two XORs
     - zero net pump charge 18.3 ps from the bit centre, 5.08 uA/UI, Error 399 ps, Reference 795 ps
   * - cp
     - steered 1:1 mirrors with dump followers, enable gate
     - 9.93 uA up and 5.01 uA down at vctrl 0.9 V
   * - lpf
     - 8.2 kohm res_high_po, 200 pF MIM (C1), 0.5 pF MIM (C2), transmission-gate preset
     - R 8.20 kohm, C1 200.0 pF, C2 0.53 pF
   * - deser
     - 19 dynamic transmission-gate flip-flops, divide-by-4 Johnson counter with no reset
     - 0 errors over 19 bytes, byte_clk 156.26 MHz, byte outputs 104 to 145 ps after byte_clk rises, 138 uA

Lane results
------------

The whole transistor lane carries PRBS7 at 1.25 GBd from the far end (400 mVppd into 100 ohm, 150 ps edges) through the 4 dB channel at every corner. The figures come from the lane bench in the clean-clone CI run of commit e75d333 (2026-12-19), on the schematics. At each corner the bench finds the band and vctrl for 625 MHz from clock-path runs of the lane itself, aligns the data to the decision clock, lets the loop settle for 160 bits and compares the next 264 bits. The delay code is 16 at every corner, because the training is not built yet. A run of 264 bits proves no low error rate, and the simulated devices are noiseless.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_95C_1v71
     - ff_n40C_1v89
   * - Band, start vctrl
     - 1, 0.806 V
     - 2, 0.752 V
     - 0, 0.853 V
   * - Bit errors in 264 bits
     - 0
     - 0
     - 0
   * - Early and late distance (UI)
     - 0.483, 0.441
     - 0.403, 0.535
     - 0.416, 0.508
   * - Sampling margin (UI)
     - 0.441
     - 0.403
     - 0.416
   * - Power (mW)
     - 25.06
     - 20.31
     - 31.56
   * - Energy per bit (pJ)
     - 20.05
     - 16.25
     - 25.25

The power covers the whole lane from vdd. The reference loop and the logic are not built, so they are not in it.

.. image:: img/eye_tt.png

The eye is taken at FF1's input (the la's output) and folded on the crossings of the decision latches' own clock, over the bits after settling.

Channel
-------

The channel is the project's own RLGC model, two uncoupled 50 ohm legs, each an eight-section distortionless ladder with skin and dielectric loss and a lossless 750 ps transmission line behind it. It loses 4.00 dB at 625 MHz (4.01 dB with the 200 fF of pad and ESD capacitance per leg at each end), with 832 ps of group delay. Its pulse response in ngspice agrees with the inverse FFT of its S21 to 0.05 % of the peak. The figures come from the channel's tests (tests/test_channel.py). No compliance with a standard is claimed.

.. image:: img/channel_loss.png

Open items
----------

Every row and part that is not met or not built stands in the pending list, which CI prints. The main ones are the reference loop, the logic, the real-number model with the C training (so the lane runs with the typical corner's code everywhere), the margin and sense benches, and the drawn and extracted decision pair.
