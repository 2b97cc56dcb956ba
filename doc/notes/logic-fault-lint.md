# Planted loss-of-lock slip stopped by lint

The first planted slip compared the watch's count with LOCK_TARGET instead of WATCH_TARGET. That left WATCH_TARGET unused, so `verilator --lint-only -Wall` stopped `make rtl` and the fault never reached the logic bench. The slip in tests/faults/watch_offset_scaled.patch keeps every signal in use and compares the count error with eight times WATCH_OFFSET. A 1 % reference step then raises no flag within 8,192 words, and loss_of_lock_words reads 8,192 against its limit of 2,048 (logic bench on a patched copy, tt_27C_1v80).
