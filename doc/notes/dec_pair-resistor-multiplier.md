# Decision pair: multiplier ignored on precision poly resistors

The clock buffer's level-shift resistor was first drawn as two res_high_po_1p41 in one instance (mult=2). The kit's res_high_po_1p41 subcircuit ignores the instance multiplier in ngspice, in the default mode and with ngbehavior=hsa alike: an operating point gave 900 ohm for L=2.7 both with and without mult=2. The clock common mode landed 0.8 V below vdd, the clock pairs turned off and the block drew 1.1 mA instead of 4.1 mA.

The level shift and the clock loads now use single res_high_po_2p85 resistors, whose lower contact resistance (130 ohm against 255 ohm) reaches the 250 to 350 ohm values directly. Never use mult or m on these resistors. Draw parallel resistors as separate instances.
