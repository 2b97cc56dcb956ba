# Word-clock domain left out of reset in Verilator

In Verilator every signal starts at 0, so the reset synchronisers' outputs are already low when rst_n falls and the word-clock domain's asynchronous resets see no falling edge. The divider holds word_clk still during reset, so those flops kept their start value of 0 until the first word clock after the release. The code then read 0 in reset and jumped to 16 on that edge, and preset read 0 in reset. Icarus starts every flop at X, so its reset test did not show this. Every Verilator build of the logic (the testbench and the model) now passes `--x-initial-edge`, which fires the start's X-to-0 edges as the silicon's reset does, and the testbench checks th, preset and both pump enables while reset is held.
