# vco bench past its time bound in CI

With the drawn pair's own sign-off and the crossed corners running beside the main sign-off, the machine carried about 14 runnable jobs on 8 cores, and the vco bench, about 20 CPU minutes at a corner, did not finish within signoff's default 30 minutes at any corner. The bench now has a 60-minute bound in signoff/hilock.toml. The bench itself is unchanged.
