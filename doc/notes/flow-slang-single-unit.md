# Stock flow stopped at elaboration

The first run of the stock flow stopped in synthesis with "Design elaboration failed" from read_slang. The flow hands the RTL files to slang as separate compilation units, while the logic relies on one unit: hilock_regs.svh is included once and its package and `default_nettype` settings carry across files, as in the `rtl` target. The flow's configuration now passes `--single-unit` in SYNTH_SLANG_ARGS, and synthesis reads the same design as `make rtl`.
