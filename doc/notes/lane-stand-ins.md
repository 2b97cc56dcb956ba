# Behavioural stand-ins for the lane bench

The lane bench was first closed on behavioural stand-ins (tests/cases/behavioural/blocks.spice) to bring up the deck, the bit compare and the eye measurement. Three slips were met there. XSPICE flip-flops with their set and reset ports named `nul` instead of `NULL` read those ports as undriven nodes. A stand-in transmission line for the delay line was left unterminated and rang. The stand-in deserialiser's byte register was clocked by the same edge as its shift registers and raced, so its bytes matched no bit order.

The first two were fixed. The stand-in deserialiser was dropped and the transistor deserialiser used instead. A lane of stand-ins mixed with transistor cells ran slower than the all-transistor lane (about 5 CPU minutes for 70 ns), so the stand-ins are kept only for debugging the bench with `--behavioural`, and no test runs them.
