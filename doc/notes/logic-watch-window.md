# Loss-of-lock window

The loss-of-lock watch first reused the reference lock's window, 125 ticks (1,000 words at 625 MHz), against LOCK_TARGET. Two windows in a row beyond the offset then take up to about 2,200 words after a reference step that lands early in a window, over the 2,048 words allowed, while a shorter lock window would have changed the reference lock that the lock-time row was measured with.

The watch now has its own window and target, WATCH_WINDOW (64 ticks) and WATCH_TARGET (512 words), with WATCH_OFFSET at 2 counts, which is 3,900 ppm of this window and so above the 2,000 ppm that the count's own error of one word allows. A 1 % reference step is flagged after 813 to 943 words at the three corners' parameter sets, and a stopped reference after 255 to 260 words by the reference edge time-out (TIMEOUT_EDGES).
