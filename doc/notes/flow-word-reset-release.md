# Word-clock reset release timed against the divided clock

The reset synchroniser of the word-clock domain takes byte_rst_n, which the byte-clock domain releases, as its asynchronous reset. The flow timed that release as a removal and recovery check against word_clk, whose edges come from the divider about 2 to 4 ns after byte_clk, and the removal check failed by 2 ns before repair. The release is asynchronous to word_clk by design, since the two-stage synchroniser exists to take it on any edge.

The constraints now replace those checks on the synchroniser's reset pins with a bound of one byte clock (set_max_delay -ignore_clock_latency) and no hold check, as for the window flag that crosses from ref_clk.
