# Training bus tasks that wait on the clock

The training was planned to call SystemVerilog tasks exported through DPI-C (bus_write, bus_read, wait_words) that wait for word_clk edges. Verilator 5.046 refuses this with "Unsupported: Timing controls inside DPI-exported tasks". The C training now runs as a coroutine on its own stack (ucontext in train/train_dpi.c). Each bus request suspends it and returns to the `run` task of hilock_bus, which carries out the request on the clock and resumes the training with the read data. hilock_train keeps its plain sequential form, train_log is still an exported function, and `run` calls train_restart first, so that a training cut off by the caller starts afresh. Verilator compiles the .c files as C++, so train.h declares every entry point `extern "C"`.
