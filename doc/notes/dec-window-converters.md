# Decision window not measured on the pair alone

In the first CI run of signoff/hilock_dec.toml the row decision_window was reported as not measured, because the bench's converters (cml2cmos, the pair's real next stage) were listed as a cell of that configuration with no layout. A row on a drawn block is judged only when every cell of its bench is drawn.

The converters now come in as a plain subcircuit through the configuration's `[spice] include` (build/xschem/cml2cmos.sub.spice, made from the xschem netlist with its subcircuit lines restored), so the configuration holds one cell, the drawn pair, and the bench still loads it with its next stage.
