# Model time read through $realtime

The first model build stopped at once with a byte event behind simulated time. The model wakes at each byte clock edge, computed to the femtosecond, and reads the time back as `$realtime * 1e-12`. Verilator 5.046 converts `$realtime` to an integer count of the time unit (1 ps) when it stands inside an arithmetic expression, so every wake was read up to 1 ps early and the next wait was short by the same amount.

The model now assigns `$realtime` alone to a real variable and scales that, which keeps the femtoseconds. A plain assignment is converted correctly.
