# vco bench past its time bound in CI

With the drawn pair's own sign-off and the crossed corners running beside the main sign-off, the machine carried about 14 runnable jobs on 8 cores, and the vco bench, about 20 CPU minutes at a corner, did not finish within signoff's default 30 minutes at any corner. The bench now has a 60-minute bound in signoff/hilock.toml. The bench itself is unchanged.

A trial CI run later met the bound again: with a second CI run and two lane runs outside it on the same 8 cores (load about 24), the vco bench at ff_n40C_1v89 had not finished after 60 minutes, and its row was not measured. The same bench took 26 to 34 minutes of wall time in the next CI run, which shared the machine with less, and about 17.5 minutes alone. Nothing was changed. Run one CI at a time on a shared machine, or shorten the bench, which sweeps every band from 0 V to vdd in one run of about 17 CPU minutes.
