# Bus inputs with a full-period budget on a half-period path

The training moves the bus (bus_addr, bus_wdata, bus_write, bus_read) on falling edges of word_clk, and the register block samples it on the next rising edge, so the block has half a word clock, 4.75 ns. The first constraints gave the bus master 20 % of the whole word period (1.9 ns) after the falling edge, which left 2.85 ns for the address decode and the write enables of every register. After synthesis the decode path missed by 2.6 ns at the slow corner.

The master's share is now a fifth of the half period it has (0.95 ns after the falling edge, `-max` 0.1 of the word period). A master that needs longer must move the bus on the rising edge and give the block a whole word clock.
