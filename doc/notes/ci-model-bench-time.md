# Model bench past its time bound in a loaded CI run

In the clean-clone CI run of 3d9c9db the model bench at tt_27C_1v80 and ff_n40C_1v89 had not finished after its 30-minute bound, so jtf_bandwidth, jtf_peaking, jitter_tolerance and the model's own rows gave no value at those corners. The bench at ss_95C_1v71 finished, with 25.7 CPU minutes, of which 25.5 were block measurements. The machine ran at a load of 20 to 30 on 8 cores, because nine other simulations of the same session ran beside the three sign-off runs.

The cause is the block measurements' growth with this release: eight bands about vmid, the supply-step deck (the ring with every clock load, 50 ns of settling and 32 periods either side of the step, about 9 CPU minutes alone at tt), and the ring over temperature. In the CI run of 18cec37 they took about 9 CPU minutes a corner and the bench about 8 to 9 minutes of wall time.

## Cause found in the next CI run

The CI run of 3d437fe failed on its crossed corners instead: the vco and converter benches at ss_n40C_1v71 had not finished after 30 minutes, where alone they take 2.1 and 1.7 minutes. The two background sign-offs ran under `nice -n 10`, and each sign-off took every core, so up to three runs stood on each core and the niced ones got a few percent of one. The model bench's misses in the run before came from the same crowding.

## Fix

- The background sign-offs run at normal priority with one core each (`signoff run -j 1`), and the main one keeps every core, so the machine holds at most about one and a quarter runs a core while all three run. The main run shares its cores out among its planted faults, so it keeps all of them.
- The lane bench measures the same blocks as the model bench at its corner. Both now go through a store of finished decks (python/hilock/deckcache.py), keyed by the deck's text with every included file taken by its content, so that a deck is run once and the other bench copies its log and data, or waits while it runs. Two model benches at tt_27C_1v80 started three minutes apart printed the same figures, and the second spent 0.59 CPU minutes against 17.9. A deck whose circuit, corner or settings differ in any byte runs again, and so does every deck in a planted fault's copy whose netlist the patch changes.
- The clock and supply decks of the block measurements run on KLU (design note on KLU in CI).

The bound stays at 30 minutes.
## A miss in the store

The first store keyed every included file by its whole content. signoff writes the bench's name into the first line of each run's cells netlist ("* The cells of bench model"), so the lane's and the model's decks never matched, and `make model-params` after a model bench ran every deck again. The key now drops an included file's comment lines, and a test holds two netlists that differ only in that line to the same key.
