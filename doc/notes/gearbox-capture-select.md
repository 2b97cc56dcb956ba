# Gearbox capture select taken from the word clock's tree

The gearbox chooses between its two byte registers on the falling edge of byte_clk by the divider's state. The RTL used word_clk itself as that select, so after clock tree synthesis the select came from a leaf of the word clock's tree, three clock buffers after the divider. At the slow corner it reached the capture registers 1.1 ns after the falling edge that needed it.

A second divider register (early_half) now toggles beside word_clk and drives the select only. It holds the same value as word_clk on every edge, so the gearbox's behaviour is unchanged, and its output is an ordinary data net that the flow can place and buffer. Synthesis does not merge the two registers, because their inputs are different signals.
