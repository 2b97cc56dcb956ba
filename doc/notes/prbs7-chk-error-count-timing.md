# Error count of the PRBS7 checker too slow for the word clock

The first routed run of the logic missed setup by 2.6 to 2.9 ns at the slow corner on the checker's error counter (prbs_checker.errors), against the 9.5 ns word clock. The mismatch count was written as a running sum over the sixteen bits, which synthesis kept as a chain of adders, and the flow mapped the adders onto the kit's full-adder cells, each about 1.2 ns from input to sum at the slow corner. After the reference bits, the mismatch, the count, the 17-bit sum and the saturation, the path was about 10.6 ns long.

The count is now an adder tree (pairs, fours, eights, sixteen), which gives the same result, and the flow leaves full adders to ABC's gate mapping (an empty ADDER_MAP_FILE) instead of the fa cells. The path, still the longest of the word clock, then meets setup at the slow corner after routing with 0.13 ns to spare, derate included.

## Negative again after the eight-band logic

With the band widened to three bits and the RATE register added, a routed run missed setup by 0.080 ns at the slow corner on the same path (prbs_checker.reference.state to prbs_checker.errors), although none of the new logic lies on it. The reference flop (a set flop, 1.28 ns from clock to output at the slow corner), the reference bits, the count tree, the 17-bit sum and the saturation left no room for a placement that came out a little worse.

The checker now registers the word's count (word_errors) and adds it to the earlier sum in the next word clock. The error count is the sum of both registers, and error_free, which the sequencer now reads instead of comparing the count with zero, is their joint zero test. Both still cover every word up to the last one, as before, so the sequencer and the register block see the same values at the same word clocks.
