# vco bench and the bias block's ports

The vco bench and the pump's one-reference mirror were built side by side. The pump's change removed the bias block's ibdn output, and the vco bench, written against the older bias block, still instantiated it with ibdn. In the clean-clone CI run of 3d9c9db every vco run stopped in ngspice with "Too many parameters for subcircuit type bias", so no ring row was measured. Each branch had passed its own runs, because each ran against its own copy of the bias block.

The bench's bias instance now follows the block's ports, and its reference diode on ibdn is gone. A test (tests/test_build.py, every instance matches its cell) now reads the ports of every cell from its xschem netlist and of la and rx_lane from spice/, and checks the net count of every instance of them in benches/*.sp and spice/*.spice, so a port change that misses a deck fails `make test` before any bench runs. The decks that the Python benches write are not covered by it. The lane and the model's block decks take their instance lines from spice/rx_lane.spice, which is covered, while benches/refloop.py and python/hilock/datapath.py write their own.
