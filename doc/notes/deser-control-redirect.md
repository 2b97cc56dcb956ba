# deser bench: comparison operators in the control block

The first deser bench reported every bit in error and left a file named `vhalf` in its run folder. In the ngspice control language, `>` and `<` on a `let`, `while` or `if` line are taken as output and input redirection, so `let rx[j] = level > vhalf` stored the raw level and wrote a file instead of comparing. The bench now uses `gt` and `lt` throughout, and a swapped pair of byte outputs was checked to give errors.
